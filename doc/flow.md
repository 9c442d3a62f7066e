# Logic through the OpenROAD flow

The counter and control (`rtl/*.sv`, top `bioslope_logic`) are taken through the stock
OpenROAD-flow-scripts for ihp-sg13g2 at 200 MHz, from SystemVerilog to a routed and filled
GDS. One command does it, and it is also the `flow` bench of `signoff/bioslope.toml`:

    python3 -m flow.run
    signoff sim signoff/bioslope.toml flow --out build/h-flow/flow

The script empties `build/flow/`, runs the flow there (`make finish drc` against the
Makefile in `$FLOW_HOME`, default `/opt/orfs/flow`), reads the flow's own routing and DRC
reports, and then times the routed block itself at the slow and the fast corner, one corner
to an openroad session. It prints three figures:

| figure | meaning |
|---|---|
| `flow.violations` | violations left by the detailed router, plus nets that break the antenna rule, plus KLayout DRC markers from the flow's `make drc` |
| `flow.slack_slow_ns` | worst setup or hold slack at the slow corner (1.08 V, 125 C) |
| `flow.slack_fast_ns` | worst setup or hold slack at the fast corner (1.32 V, -40 C) |

A report that is missing or that cannot be read stops the bench with an error, and so does a
timing log with no timed path or a net with no parasitics. `NUM_CORES` sets the flow's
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

A run on 2 cores took 113 s of wall time and 140 s of CPU time.

| result | value |
|---|---|
| die | 179.6 um square, 522 cells, 8,767 um² of cells (44 % of the core) |
| registers | 78 `sg13g2_dfrbpq_1` |
| routing, antenna and DRC violations | 0 |
| slow corner | setup 0.710 ns (`cmp` path delay), hold 0.305 ns |
| fast corner | setup 0.884 ns (`cmp` path delay), hold 0.097 ns |

## What the figures leave out

- KLayout runs the flow's own deck (`sg13g2_minimal`), not the kit's full DRC deck.
- The global density rules (Activ, GatPoly, Metal1 to Metal5 and TopMetal density, and the
  coverage ratios over 800 um by 800 um) are not counted, since they hold over a whole chip
  after its fill. A block of 180 um on its own fails all 15 of them. The script names each
  one that it left out on a note line.
- Both corners use the flow's nominal OpenRCX extraction. The 5 % net derate is the only
  widening of wire delay.
- Pulse width and the slew, capacitance and fanout limits are printed in the timing logs
  but are not part of the figures.
- The flow's LVS fails as installed and is not run.
