# A port named medium stopped the logic build

## What failed

The first Icarus build of the control logic failed with syntax errors at every declaration and assignment of the medium code.

## Cause

medium is a reserved word in Verilog (a charge strength, with small and large), and SystemVerilog keeps it.

## Fix

The band codes are named coarse_code and medium_code in the logic. The analog top's ports (medium0 to medium3) are not Verilog and keep their names.
