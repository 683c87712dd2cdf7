# Trim step at the fast crossing with high passives

**Seen.** At fast devices with high res_high_po and MIM, 0 C and 1.9 V, the step from code 0 to code 1 is 2.595 % in the 50 MHz mode and 2.503 % in the 25 MHz mode, against the 2.5 % of the trim_step row (``make crossings``, extracted integrator). The first drawn integrator gave 2.49 % at the same crossing. Every step at the three locked corners stays at or below 2.45 %.

**Cause.** The largest relative step of a binary array is always the first, the unit over the capacitance at code 0. The MIM edge term enlarges a 4.23 um unit about four times more than the 19.96 um plate at the high-cap corner, and the fast devices add less fixed capacitance to every node, so the first step is 1.15 times its value at tt. The mode unit and the tail dummies moved the window (the notes on the trim window after the mode unit and on the tail dummies), and the unit grew from 4.20 to 4.23 um to keep the range rows at tt, which took the step past the limit at this crossing.

**Not fixed.** A first step of 2.5 % at this crossing needs a first step of about 2.18 % at tt, which shrinks the span from code 0 to code 31 at tt from 1.718 to about 1.69. With the 25 MHz mode's code 0 at 0.496 of the 50 MHz mode's, the four range rows then keep about 0.4 % of margin each. The unit is kept, and the case stands in ``signoff/pending``. A trim law that is not binary, or a fixed capacitance that tracks the units' edge term, would remove the trade.

**Resolved.** Once every leaf was drawn, the trim window moved and had room in its span, so the unit became 4.16 um and the plate 20.32 um square (the note on the trim window after every leaf was drawn). At this crossing the largest step is then 2.380 % in the 50 MHz mode and 2.397 % in the 25 MHz mode, against 2.5 % (`make crossings`, every leaf extracted), and the range rows keep 0.94 % and 0.87 % at tt.

**On the drawn top.** The drawn routes narrowed the span, and the unit became 4.19 um and the plate 19.94 um square to keep 1 % on every range row at tt (the note on the trim window on the drawn top). At this crossing the largest step is then 2.494 % in the 50 MHz mode and 2.459 % in the 25 MHz mode, against 2.5 % (`make crossings`, drawn top extracted). The trade of the note above is back at its edge: any further widening of the span needs a trim law that is not binary or a fixed capacitance that tracks the units' edge term.
