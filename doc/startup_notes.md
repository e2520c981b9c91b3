# Bias start-up notes

## Design

The bias is a beta multiplier (xm1 to xm4 with the rppd xr1) whose zero-current state is left by a start-up branch. A long, weak PMOS (xm5) pulls node x up while n1 is low, and xm7 then pushes current from n2 into n1. Once n1 is up, xm6 pulls x down and xm7 turns off. The startup bench ramps the supply from 0 V, loads ib1 and ib2 with diode-connected PMOS that stand for the inputs of the two OTAs, loads vcmi and vcmo with sampling capacitors, and prints settle_us, the time from the supply reaching 90 % of its final value to both bias currents being within 5 % of their final values. A bias that never starts reports the whole run.

## Supply ramps

The bench's ramp time is the deck parameter tramp, 5 us unless set. The specification asks start-up to hold from a supply that steps up in 10 ns and from one that creeps up over 200 us as well, so the row bias_startup_ramps in signoff/rosense.toml runs the bench with tramp at 10 ns and 200 us at every corner of CI's configuration, against the same 10 us limit as bias_startup. The bench prints the ramp it ran as ramp_us.

The figures come from `signoff sim signoff/rosense.toml startup --corner C --samples 0 -j 1 --at tramp=T` on the schematic.

| settle_us | 10 ns | 5 us | 200 us |
|---|---|---|---|
| tt | 0.35 | 0.12 | 3.88 |
| slow | 0.37 | 0.18 | 6.76 |
| fast | 0.41 | 0 | 0 |

| final value | tt | slow | fast |
|---|---|---|---|
| ib1 (uA) | 10.04 | 7.18 | 15.93 |
| ib2 (uA) | 5.02 | 3.59 | 7.97 |
| supply current (uA) | 21.1 | 15.4 | 32.6 |

The final values are the same for every ramp. The bias starts at every corner and every ramp. With the 200 us ramp the supply is still rising for 20 us after its 90 % point. The currents come within 5 % of their final values when the supply has reached about 92 % of its final value at tt and 93 % at slow, so that figure measures how far the currents follow the supply, not a late start. A zero means the currents were already within 5 % when the supply crossed 90 %.
