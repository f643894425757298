# Controller through the kit's stock flow

benches/flow.py runs rtl/control.sv through the stock OpenROAD flow of the
kit's platform (flow/orfs/config.mk, constraint.sdc and three hooks), then
reads the routed design and its SPEF at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners of the kit's standard cells with a 5 %
derate (benches/flow_timing.tcl). It prints route_violations and the setup
and hold slack at both corners, the figures of the flow rows.

## Figures

`signoff sim signoff/modulator.toml flow` on the working tree, one run of
about 80 s of wall time and 1.6 CPU-minutes:

| Figure                 | Value     |
|------------------------|-----------|
| route_violations       | 0         |
| setup slack, slow      | 1.4276 ns |
| hold slack, slow       | 0.2924 ns |
| setup slack, fast      | 3.1835 ns |
| hold slack, fast       | 0.1492 ns |

## Faults met on the way

1. The first core area was not on the site and row grid (0.48 um sites,
   3.78 um rows), so the floorplan moved its edges and the tracks no longer
   matched the core. CORE_AREA is now 17.76 18.90 102.24 102.06.
2. Port delays are stated against the registers' mean clock arrival once
   the tree is built, so the flow's own timing repair after the tree is
   skipped and runs in a hook after the SDC has been read again
   (post_cts.tcl, SKIP_CTS_REPAIR_TIMING).

## Open

- The slack is read on the flow's own parasitics at nominal; a scaling of the
  wire parasitics by 1.12 and 0.88 was tried once outside the bench and kept every
  slack positive, but it is not part of the bench.
- rst_n is released at any time relative to CLK, so it has no input delay:
  its recovery path is bounded by a 10 ns max delay from the port, and its
  removal (hold) check is dropped. A reset synchroniser is not part of the
  controller.
