# Logic through the OpenROAD flow

The counter and control (`rtl/*.sv`, top `bioslope_logic`) are taken through the stock
OpenROAD-flow-scripts for ihp-sg13g2 at 200 MHz, from SystemVerilog to a routed and filled
GDS. One command does it, and it is also the `flow` bench of `signoff/bioslope.toml`:

    python3 -m flow.run
    signoff sim signoff/bioslope.toml flow --out build/h-flow/flow

The script empties `build/flow/`, runs the flow there (`make finish drc` against the
Makefile in `$FLOW_HOME`), reads the flow's own routing and DRC
reports, and then times the routed block itself at the slow and the fast corner, one corner
to an openroad session. It prints three figures:

| figure | meaning |
|---|---|
| `flow.violations` | violations left by the detailed router, plus nets that break the antenna rule, plus KLayout DRC markers from the flow's `make drc` |
| `flow.slack_slow_ns` | worst setup or hold slack at the slow corner (1.08 V, 125 C) |
| `flow.slack_fast_ns` | worst setup or hold slack at the fast corner (1.32 V, -40 C) |

Each corner extracts the routed block with the platform's OpenRCX rules and scales the
result, resistance and capacitance alike, by 1.12 at the slow corner (max RC) and by 0.88 at
the fast one (min RC). The kit's rules are nominal only, and IHP's flow carries its RC corners
about 11 % from nominal.

A report that is missing or that cannot be read stops the bench with an error, and so do
these:

- a KLayout report that is of another cell, comes from another deck, or lists no rule;
- a timing log with no timed path, a net with no parasitics, or an RC scale other than the
  corner's;
- any line of `report_check_types -violators` (slew, capacitance, fanout, pulse width);
- any finding of `check_setup -verbose` other than the one unconstrained endpoint and the one
  input without an input delay that the constraints below leave on purpose (the first
  synchroniser flop's D pin and `cmp`). `NUM_CORES` sets the flow's
threads (default: 4, or fewer where the machine has fewer).

## Constraints

The SDC is `flow/constraint.sdc`. It sources the sign-off helper for port budgets, so input
and output delays count from the mean clock arrival at the registers once the tree is built.
Every delay carries a 5 % derate, early and late, on cells and nets. Inputs are driven by a
`sg13g2_buf_4` and outputs see 10 fF.

| port | kind | constraint |
|---|---|---|
| `clk` | clock | 5 ns, uncertainty 0.1 ns for setup and 0.05 ns for hold |
| `start`, `cfg_we`, `cfg_addr`, `cfg_wdata` | synchronous inputs | input delay 0 to 30 % of the period |
| `rst_n` | reset, asserted asynchronously and released on `clk` | input delay 0 to 30 % of the period, which times recovery and removal at the release |
| `cmp` | asynchronous, into the two-flop synchroniser | `set_max_delay -ignore_clock_latency` of 20 % of the period, and no hold check |
| all outputs | synchronous outputs | output delay 0 to 30 % of the period |

The comparator output has no timing relation to the clock, so an input delay on it would
mean nothing. We still bound its path to the first synchroniser flop, because any delay there
adds to the comparator's own and shifts the code. OpenSTA's `check_setup` lists that flop's
D pin as an unconstrained endpoint, since only the path delay constrains it. The path is timed
all the same and shows up in the setup slack.

## Flow settings

| setting | value | reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL is SystemVerilog |
| `CORNERS` | `slow fast`, with the kit's slow and fast Liberty | every repair sees both corners |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 35 %, 0.60 | a small block with room for hold buffers |
| `MAKE_TRACKS` | `flow/make_tracks.tcl` | Metal1 to Metal5 tracks on the cells' grid of 0.48 um by 0.42 um |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 50 um | Liberty's fanout limit of 8 binds the clock tree too. At 100 um the root buffer drove 16 |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | repair after the SDC is read again with the tree in place |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold margin at the fast corner |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | the decap cells break rule M1.b |

## Results

The run above took 102 s of wall time and 136 s of CPU time on 4 of 8 cores.

| result | value |
|---|---|
| die | 179.6 um square, 522 cells, 8,767 um² of cells (44 % of the core) |
| registers | 78 `sg13g2_dfrbpq_1` |
| routing, antenna and DRC violations | 0 |
| slow corner, max RC | setup 0.709 ns (`cmp` path delay), hold 0.312 ns |
| fast corner, min RC | setup 0.884 ns (`cmp` path delay), hold 0.094 ns |

The corner figures come from `signoff sim signoff/bioslope.toml flow` on the tree of this
change (RTL as in 5e105df, 2026-12-23).

## What the figures leave out

- KLayout runs the flow's own deck (`sg13g2_minimal`), not the kit's full DRC deck.
- The global density rules (Activ, GatPoly, Metal1 to Metal5 and TopMetal density, and the
  coverage ratios over 800 um by 800 um) are not counted, since they hold over a whole chip
  after its fill. A block of 180 um on its own fails all 15 of them. The script names each
  one that it left out on a note line.
- The RC corners scale one nominal extraction. They do not model a layer's thickness moving
  apart from its neighbours'.
- The flow's LVS fails as installed and is not run.
