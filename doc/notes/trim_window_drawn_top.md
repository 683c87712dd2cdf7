# Trim window on the drawn top

**Seen.** Once every whole-filter testbench simulated the flat extraction of the drawn top, with the unit at 4.16 um and the plate at 20.32 um square, the filter spanned 62.35 to 36.92 MHz at tt in the 50 MHz mode and 30.97 to 18.42 MHz in the 25 MHz mode. Code 0 missed both of its rows, by 0.23 % and 0.90 %, and code 31 sat 1.55 % and 1.75 % inside its rows. The largest step was 2.16 % at tt, 2.35 % at ss_cold and 1.97 % at ff_hot in the 50 MHz mode, and 2.15, 2.32 and 1.95 % in the 25 MHz mode (trimlaw testbench, `signoff sim` at each corner, drawn top extracted).

**Cause.** The drawn routes between the blocks carry more capacitance than the floorplan estimates they replaced. Against the window with every leaf extracted and the routes estimated (datasheet section 6.2, Trim in each mode), code 0 fell by 1.3 % and code 31 by 0.8 %. Fixed capacitance is the larger share of each node at code 0, so it lowers code 0 more, and the span from code 0 to code 31 narrowed from 1.698 to 1.689. The 25 MHz mode's span is 0.5 % narrower again (1.681), because its mode unit is on and adds fixed capacitance, so its code 0 sat furthest below its row.

**Fix.** For every range row to keep 1 % at tt in both modes, code 0 must rise by about 1.9 % while code 31 in the 50 MHz mode rises by no more than about 0.55 %, which needs a span of about 1.713 in the 50 MHz mode. The unit grows to 4.19 um square and the plate shrinks to 19.94 um square, in schematic and layout, so by the kit's area and edge terms the unit goes from 37.8 to 38.3 fF and the plate from 841 to 810 fF a side. The mode unit is the trim units' own tile and grows with them. The results at tt are listed in the following table (trimlaw testbench, `signoff sim` at tt, drawn top extracted).

| Mode   | Code 0     | Inside row | Code 31    | Inside row | Span  |
|--------|------------|------------|------------|------------|-------|
| 50 MHz | 63.613 MHz | 1.78 %     | 37.123 MHz | 1.01 %     | 1.714 |
| 25 MHz | 31.575 MHz | 1.04 %     | 18.520 MHz | 1.23 %     | 1.705 |

The largest step is always the one from code 0 to code 1. It is 2.243 % at tt, 2.433 % at ss_cold and 2.042 % at ff_hot in the 50 MHz mode, and 2.217, 2.402 and 2.017 % in the 25 MHz mode, against 2.5 % (trimlaw testbench, `signoff sim` at each corner, drawn top extracted). A wider span would add range margin only at the cost of the first step at ss_cold, which is the row with the least room.

**Checks run.** After the change the bank and integrator configurations pass sign-off, and the top passes DRC and LVS (`signoff run` of the top with only those two checks). The bank's step row reads 2.98 % at tt, 3.18 % at ss_cold and 2.75 % at ff_hot in the 50 MHz mode, and 2.91, 3.10 and 2.69 % in the 25 MHz mode, against 3.25 % (capacitor bank configuration, extracted bank). Trimmed at tt and 1.8 V, the filter takes code 12 and gives 49.87 MHz, and 24.84 MHz in the 25 MHz mode (trim testbench, `signoff sim` at tt). The Verilog-A model gives 63.21 MHz at code 0 and 37.23 MHz at code 31 and agrees with the transistors within 0.60 % in the 50 MHz mode and 0.43 % in the 25 MHz mode (model testbench, `signoff sim` at tt, drawn top extracted).

**Not run.** The whole filter configuration was not signed off. Of the top's checks only DRC and LVS were run, and of the whole-filter testbenches only trimlaw (tt, ss_cold and ff_hot), trim and model (tt). The fast crossing with high passives (the note "Trim step at the fast crossing with high passives") was not run again. Its first step was 2.380 % when the first step at tt was 2.19 %, and scaled by the first step at tt, now 2.24 %, it would sit near 2.44 %. That figure is an estimate, not a result.
