# Logic flow runs longer than its 10 minutes

## What failed

The flow bench was meant to take under 10 minutes of one core, because CI runs it once. Its `signoff sim` run took 28.4 CPU minutes and 15.5 minutes of wall time on 2 cores, plus about 5 s for each corner's timing. Detailed routing took 11 of the 15.5 minutes.

| Step | Wall time on 2 cores (s) |
|---|---|
| Synthesis | 15 |
| Floorplan, placement and resizing | 52 |
| Clock trees | 32 |
| Global routing with its timing repair | 125 |
| Detailed routing | 656 |
| Fill and final report with extraction | 24 |

## Cause

The logic maps to 8,296 cells in synthesis and 8,595 after repair, and detailed routing starts with about 3,000 violations, nearly all spacing and shorts on Metal2. It takes four passes of 2 to 4 minutes each to clear them. Global routing finds no overflow (Metal2 at 31% of its capacity), so they do not come from congestion, and where they come from was not found.

## Attempts

| Change | Result |
|---|---|
| PLACE_DENSITY 0.45 in place of 0.60, so the cells spread over more of the 40% core | 2,726 violations in the first pass and 534 s of detailed routing, but two antenna diodes and a second routing brought the flow to 962 s of wall time against 933 s for the same configuration at 0.60 |
| 50% utilisation with swapped adders (flow-modulator-setup note, run 2) | global routing stopped on congestion |

## Fix

None yet. The flow bench stays at 22 to 29 CPU minutes, and `FLOW_CORES` sets its thread count. The platform's own routing tracks in place of the project's (which follow the LEF's pitches and offsets) were tried once more: detailed routing's first pass then left 4,883 violations against 2,799, and the run was stopped. The whole CI run is under its 200 CPU minutes without a cheaper flow (README cost table).
