# Trim window after every leaf was drawn

**Seen.** With every leaf block extracted and the routes between the blocks estimated again, the filter spanned 64.24 to 37.03 MHz at tt in the 50 MHz mode, 2.8 % and 1.3 % inside the two range rows, and 31.92 to 18.48 MHz in the 25 MHz mode (trimlaw testbench, unit 4.23 um, plate 19.96 um).

**Cause.** The drawn node-2 bank lost the 70 fF a side and 58 fF between its outputs that its estimate carried, and the drawn transconductors, bias and buffer carry their own wiring, which differs from the old estimates. Node 2 moves the cutoff most (two thirds of its relative change), so the window rose by about 1.6 % and its span widened.

**Fix.** The span had room, so the unit was made smaller and the plate larger to re-centre the window and lower the first step, which is the largest: unit 4.16 um and plate 20.32 um square, in schematic and layout. The filter then spans 63.09 to 37.17 MHz at tt in the 50 MHz mode, 0.94 % and 0.87 % inside the rows, and 31.38 to 18.56 MHz in the 25 MHz mode, 0.41 % and 1.01 % inside, and the largest step at tt fell from 2.31 to 2.19 % (trimlaw testbench, every leaf extracted).
