# The trim decoder does not fit the stock flow's power grid and port buffers

**Symptom.** flow/gotref_trim_flow.sh through the stock flow (ihp-sg13g2) stopped twice
before routing:
- at the power grid, with PDN-0185 "Insufficient width (29.28 um) to add straps on layer
  TopMetal1 ... total strap width 40.0 um and offset 13.6 um", for cores of 30, 45 and
  57 um (the 57 um one on TopMetal2, 52.92 um after snapping to rows);
- with a grid of its own and a 30 x 30 um core, at detailed placement (DPL-0036, 8
  instances not placed): the cells had grown from 425 to 758 um2, 98 % of the rows.

**Cause.** The platform's grid (platforms/ihp-sg13g2/pdn.tcl) lays 2.2 um TopMetal1 and
TopMetal2 straps every 75.6 um at a 13.6 um offset inside a TopMetal ring, and needs a
core of about 55 um or more; the decoder is some 425 um2 of cells. In placement the flow
put a buffer on each of the 37 ports (5 in, 32 out) and 11 more in the 5 nets where a
trim bit fans out to more gates than the Liberty's limit of 8.

**Fix.** A grid for the block (flow/gotref_trim_pdn.tcl): the cells' Metal1 rails,
Metal4 straps and a 1 um Metal4/Metal5 ring, in a 34 x 34 um core (44 x 44 um die); and
no port buffers (DONT_BUFFER_PORTS = 1), since each tap drives one switch gate and each
trim bit comes from a macro pin, while every added cell leaks in an always-on block. The
fanout buffers stay: the routed decoder has 54 cells (43 from Yosys, 11 sg13g2_buf_1),
routes with no violation left after the router's fifth iteration, and its slack is 4.16
ns (slow, hold) and 4.06 ns (fast, hold) against the 10 ns virtual clock. The
transistor-level netlist of the whole-circuit benches is Yosys's 43 cells, without those
11 buffers.
