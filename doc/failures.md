# Design failures

Each entry is a fault that a simulation showed in a block or bench, with its cause and the fix.

## VBL buffer latched at the supply
- Seen: the first operating point of odepix_bias put vbl at 3.28 V.
- Cause: the buffer's feedback went to the input on the mirror's diode side, so the loop around the output PMOS was positive.
- Fix: vbl now drives the diode-side input and the divider the other, which makes the loop negative. vbl sits 1 mV from the divider.

## Trim DAC gap at the major carry
- Seen: the trim bench showed steps of 1.8 mV but a 4 mV step from code 15 to 16, so a seed could be left 2 mV off after the search.
- Cause: the binary weights were single devices of 0.5 to 8 um width. The narrow LSB devices carry relatively more current, so the sum of the four low bits fell short of the MSB.
- Fix: every weight, and the mid-code current, is now built of 1 um fingers of one unit.

## Trim step too coarse
- Seen: with the unit fingers the step was 3.3 mV, and the top codes fell outside the 32 mV range.
- Cause: the degeneration resistor was sized for a 100 nA LSB, and the finger units give 200 nA.
- Fix: rdeg from 23 kOhm to 14 kOhm. The step is now 2.0 mV at tt.
