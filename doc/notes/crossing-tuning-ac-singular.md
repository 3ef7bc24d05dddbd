# Tuning bench stopped at ff and 125 C

## What failed

At the fast and hot crossing (ff, 1.14 V, 125 C, bcs passives) the tuning bench stopped in its bank capacitance deck. ngspice reported "singular matrix: check node xreference.xunit10.plate_p" in the operating point at code 15, and the bench treats a singular-matrix warning as a failed run. Dynamic gmin stepping then found the operating point.

## Cause

Every plate of the banks has a DC path through its shunt switch, and the deck shows the warning at no other code or corner. The operating point of that deck needs gmin stepping at every code, and at code 15 of this corner its first matrix is numerically singular. The node that ngspice names is only where its elimination stopped.

## Fix

The capacitance deck sets rshunt=1e12, a 1 Tohm shunt on every node, as the pump bench's gain deck does. The deck at the crossing then runs without a warning, and every capacitance and quality factor of the 16 codes of the three banks stays within 0.003% of the run without the shunt. With the shunt the tuning bench still reads 2.73 to 3.53 GHz at typical, 2.62 to 3.45 GHz at slow and 2.82 to 3.59 GHz at fast, with 54.6, 47.1 and 60.3% of band overlap (`signoff sim signoff/pll.toml tuning --corner typ,slow,fast`, extracted medium bank).
