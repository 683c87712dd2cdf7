# Node-1 common-mode offset with too small a cmc share

**Seen.** With stacked loads the node-1 common mode sat 90 mV below vcm (node-1 scratch testbench, schematic).

**Cause.** The cmc part of the loads needed more current than the cmfb's output diode could set, so the loop ran out of range.

**Fix.** With single loads the cmc share balances near 30 uA, and the common-mode error is under 21 mV on every node at tt (function testbench, schematic).
