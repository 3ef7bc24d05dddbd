# Tank netlists read their title as a device

## What failed

The first hand deck that included the tank stopped with "could not find a valid modelname". ngspice had read the title line of each included file as a device line, so "Coarse capacitor bank" became a capacitor and "Differential coil pi model" a diode.

## Cause

ngspice skips the first line of the deck it is given, but not the first line of a file that the deck includes. signoff drops the first line of each cell file when it builds the netlist, but the coil model and the tank level are included as they are.

## Fix

Every tank file begins with a title written as a comment (`* Oscillator tank`). Keep that form when you add a file that a deck includes.
