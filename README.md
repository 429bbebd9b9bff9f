# lompulse

lompulse is an impulse-radio UWB doublet transmitter hard macro for IHP SG13G2, meant for
wireless-sensor microcontrollers. Each rising edge on TRIG sends one doublet (a positive lobe, a
short gap and a negative lobe of 500 to 700 ps each) into a 100 ohm differential antenna, with most
of its energy between 100 and 960 MHz. The lobes are set by two current-starved delay lines, whose
starved nodes are loaded by the gates of their threshold inverters, combined by NAND/NOR gates into
the H-bridge drive. A successive-approximation search (trim_ctrl, SystemVerilog) trims the bias of
the delay lines at start-up and at every wake, on a ring made of delay_line1 whose half period
spans what a lobe spans.
Every analog device is sg13_lv MOS at 1.2 V. Between pulses only the bias bank draws current, and
at power-down the search logic sits behind a PMOS header that logic_power opens.

```
                 IREF  PD
                  |    |
               +--v----v---+  VBN, VBP  +------------------------- core -------------------------+
               | bias_bank |===========>|                  B              B_GAP              C   |
               +-----^-----+            |  +-------------+ |   +-------+   |  +-------------+ |  |
                     | CODE[4:0]        |  | delay_line1 |-+-->|  gap  |---+->| delay_line2 |-+  |
TRIG -->[trig_buf]---|------ A_IN ----->|->| SEL  FB = B |     | stage |      | ARM = TX_EN |    |
                     |                  |  +-------------+     +-------+      +-------------+    |
              +------+------+ RING_EN   |  [arm_latch] [ring_buf]   A_IN, B, B_GAP, C, arm       |
              | logic_power |---------->|                                v                       |
 CLK, RST_N ->|  always on  |<--RING----|                         +------------+ P, N +---------+|
 PD --------->| +---------+ |  TX_EN    |                         | glitch_gen |----->| hbridge ||--> OUTP, OUTN
              | |trim_ctrl|-|---------->|                         +------------+      +---------+|
              | |switched | |           +------------------------------------------ VDDO, VSSO --+
              +-+---------+-+--> READY, TRIM_OK
```

logic_power is always on. It holds the PMOS header of the switched supply, the AND of CLK with
not PD, a two-flop reset synchronizer and the isolation gates of CODE, RING_EN, TX_EN, READY and
TRIM_OK. The switched part of trim_ctrl (search, counter, divider, window synchronizer and clock
gates) is synthesized by the kit's OpenROAD flow into 225 cells with 34 flops on an 80 by 80 um
core.

## Results

The table gives the figures of run L, the `.ci/run` of commit e71a3b9 in a clean clone with an
empty HOME (2026-12-22, 01:13 to 02:01 UTC, on this 8-core machine, alone): `SIGNOFF PASS core: 5 passed; not applicable: lock, lef, rebuilt, goals`, and `SIGNOFF OPEN lompulse (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals`, with 178 tests passed and exit 0. The
pulser, power and doublet benches run the whole pulser at transistor level in ngspice with the
extracted core (both delay lines, the selects, the gap stage, the arm latch, the ring buffers,
the gate-only dummy select, the glitch generator with its header and the H-bridge on VDDO and
VSSO, drawn and extracted with capacitance only, fingers merged), and the imbalance bench runs the
same extraction with every finger its own device. The trigger buffer, the bias bank, logic_power
and the decoupling are not drawn yet and run as schematics with estimated wire loads, so signoff
labels every figure of `signoff/lompulse.toml` that holds them "schematic". Every bench that holds
the transmitter feeds each of VDD, VSS, VDDO and VSSO through 1 nH and 0.5 ohm from its source,
with no decoupling outside the macro. The switched trim logic is cosimulated in Icarus through
d_cosim in the pulser bench, together with logic_power's function (open, `signoff/pending`,
logic_power_in_pulser). The power and doublet benches hold logic_power in kit cells and the
switched outputs at code 6, where the typical search ends, and the powerdown bench runs
logic_power and the flow's netlist as kit-cell transistors behind the header.

| Row | Figure | Limit | typ | slow_cold | slow_hot | fast_hot | Netlist (signoff's label) |
|---|---|---|---|---|---|---|---|
| main_typ, main_corners | pulser.doublets | exactly 3 | 3 | 3 | 3 | 3 | extracted core (schematic) |
| lobe_pos_width | pulser.lobe_pos_ps | 500 to 700 ps | 603.6 to 604.6 | 572.7 to 573.8 | 584.2 to 585.6 | 666.2 to 666.8 | extracted core (schematic) |
| lobe_neg_width | pulser.lobe_neg_ps | 500 to 700 ps | 604.0 to 604.1 | 572.8 to 575.8 | 584.4 to 584.9 | 665.9 to 666.3 | extracted core (schematic) |
| output_swing | pulser.vpp_mv | at least 400 mV | 1013 | 694 | 642 | 1314 | extracted core (schematic) |
| band_energy | pulser.band_energy_pct | at least 50 % | 90.4 | 93.5 | 94.0 | 89.7 | extracted core (schematic) |
| trim_search | pulser.trim_error_steps | at most 1 | 0.34 (code 6) | 0.02 (code 23) | 0.28 (code 25) | 0.96 (code 2) | extracted core, logic in d_cosim (schematic) |
| lobe_imbalance | imbalance.area_imbalance_pct | at most 10 %, 30 samples | 2.27 worst | | | | extracted core, every finger its own device (schematic) |
| average_power | power.avg_power_uw | at most 60 uW | 27.73 | | | | extracted core, logic_power in transistors, code 6 held (schematic) |
| powerdown_current | powerdown.idd_pd_na | at most 1000 nA | | | | 866.5 | extracted core, logic_power and the flow's netlist in transistors (schematic) |
| model_lobe_width | model.lobe_error_pct | at most 8 % | 2.74 | 0.34 | 0.19 | 2.54 | model against the extracted core (schematic) |
| logic_bench | logic.failures | 0 | 0, no corner | | | | RTL in Icarus (configured) |
| logic_reset | logic.reset_unknown_outputs | 0 | 0, no corner | | | | RTL in Icarus (configured) |
| logic_setup_slack | flow.setup_slack_ns | at least 0 ns | 0.126, slow and fast libraries | | | | routed netlist (configured) |
| logic_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.114, slow and fast libraries | | | | routed netlist (configured) |
| logic_route | flow.route_violations | 0 | 0, no corner | | | | routed netlist (configured) |
| band_energy_stretch | pulser.band_energy_pct | at least 65 % (stretch) | 90.4 | 93.5 | 94.0 | 89.7 | extracted core (schematic) |
| powerdown_current_stretch | powerdown.idd_pd_na | at most 100 nA (stretch) | | | 18.3 | 866.5, not met | extracted core, logic_power and the flow's netlist in transistors (schematic) |
| model_lobe_pos (own) | model.lobe_pos_ps | 500 to 700 ps | 618.9 | 578.9 | 591.4 | 622.4 | model (schematic) |
| model_lobe_neg (own) | model.lobe_neg_ps | 500 to 700 ps | 620.0 | 576.5 | 591.1 | 622.5 | model (schematic) |
| trim_ok_high (own) | pulser.trim_ok | at least 0.9 of VDD | 1 | 1 | 1 | 1 | extracted core, logic in d_cosim (schematic) |
| power_doublets (own) | power.doublets | exactly 2 | 2 | | | | extracted core, code 6 held (schematic) |
| power_output_charge (own) | power.output_charge_pc | at least 3.5 pC | 7.00 | | | | extracted core, code 6 held (schematic) |
| doublet_single (own) | doublet.doublets | exactly 1 | 1 | | | | extracted core, code 6 held (schematic) |
| powerdown_budget (own) | powerdown.idd_pd_na | at most 650 nA | | | | 866.5, not met (pending) | extracted core, logic_power and the flow's netlist in transistors (schematic) |
| powerdown_settled (own) | powerdown.idd_pd_change_pct | at most 1 % | | | | 0.012 | extracted core (schematic) |
| core_lobe_imbalance (own, `signoff/core.toml`) | core_lobes.area_imbalance_pct | at most 10 % | 1.24 to 2.68 over the four corners | | | | extracted core alone (layout) |

Each pulser figure is given for the three armed triggers of the run (two with 0.1 ns edges and one
with a 2 ns edge), as a range where they differ, and the swing and the band energy are the least
of the three. The searches end at codes 6, 23, 25 and 2 (typ, slow_cold, slow_hot, fast_hot) against the
target of 345 periods, and every search raises TRIM_OK. The trim error is |N_target - N(CODE)|
over N(CODE+1) - N(CODE), from the ring period on node B in the windows where the search counted
the final code and the code above it. After the search the lobes lie between 572.7 and
666.8 ps. The positive lobe less the ring's half period at the final code is +15.3, -5.8, +6.4 and +38.1 ps (typ,
slow_cold, slow_hot, fast_hot), so the tracking term is open (`lobe_tracking`). The model rows hold
the real-number model after its own search, with parameters fitted to the extracted core at
codes 2, 16 and 29 at the same corner. The planted faults of `signoff/lompulse.toml`
(reference_switch_always_on, trim_ok_at_top_of_range, line_starver_length_slip) and the layout
fault of `signoff/core.toml` (rail_strap_short) were caught in run L.

The imbalance bench's 30 samples put the two lobes 24.9 ps apart at 3 sigma (sigma 8.31 ps, mean
+1.25 ps), within the 25 ps that the starvers are sized for, and P falls 148.2 to 159.0 ps before
N rises in every sample. At power-down the VDD pin draws 777.9 nA, the VDDO pin 87.1 nA and the
IREF pin 1.45 nA at fast_hot, and the two readings 50 us apart differ by 0.012 %. At 1 MHz
and typ the VDD pin takes 13.19 uW, VDDO 8.40 uW and IREF 6.14 uW, and VDDO gives
7.00 pC a doublet. On the doublet bench the supply's droop in a doublet is 3.25 mV on VDD and
15.3 mV on VDDO, and the peak deviation of either rail from its settled level 100 ns after the
trigger reads 0.000 mV (ring_vdd_mv, ring_vddo_mv).

Release 0.5 gives the design margin on a real supply and on every die. The H-bridge has pins of
its own, VDDO and VSSO, tied outside the macro to the supply of VDD and VSS; only VSS ties the
substrate, so the bridge's NMOS bodies sit on VSS. The transmitter holds 100 pF of kit MIM
capacitance on VDD and 200 pF on VDDO (`cells/decap.sp`, 199,920 um2, not drawn yet). The bank's
diodes are stacks of the starvers' own finger, which cuts its own mismatch to 0.9 to 1.9 % (one
sigma), and the bank is placed so that every locked and crossed corner's need lies inside the
codes at 3 sigma either side (`doc/trim_range.rst`, "Range of release 0.5"). The glitch
generator's PMOS are at minimum length behind a header of its own, the dummy select is gate-only,
and the IREF pin switch is a short NMOS. TRIM_OK comes from the search's own trials, which also
takes two of the seven count windows out of every search.

The doublet, its spectrum, the search and the output common mode are plotted in `doc/` from run
L's pulser waveforms by `make plots`. The datasheet (`doc/datasheet.rst`) gives the operation,
timing and budgets. The drawn core (320.1 by 56.7 um) is in `doc/core_layout.png`, plotted from
the built GDS by `layout/plot.py`.

### Bench times

Each run's time is the span of its run folder's files in run L, where the benches of a sign-off
run share the machine's cores, so a run alone is faster (the pulser at typ took 991 s alone on
one core before the supply network, design notes, "Pulser bench time").

| Bench | Corners | Time a run | Total | Source |
|---|---|---|---|---|
| Bench | Corners | Time a run | Total |
|---|---|---|---|
| pulser | typ, slow_cold, slow_hot, fast_hot | 23.5, 21.2, 20.0, 27.4 min | 92.1 min |
| imbalance | typ, 30 mismatch samples | up to 1.1 min | 29.0 min |
| powerdown | fast_hot, slow_hot | 18.3, 14.7 min | 33.0 min |
| power | typ | 6.7 min | 6.7 min |
| doublet | typ | 0.7 min | 0.7 min |
| model | four corners | about 1 to 2 min | about 6 min |
| logic | no corner | under 10 s | under 10 s |
| flow | no corner, on 2 cores | about 1 min | about 2 min |
| planted faults | powerdown at fast_hot, logic, model at four corners | 17.2 min in all | about 20 min |
| `signoff run signoff/core.toml` | four corners | up to 1.8 min | 7.2 min |

The whole `.ci/run` took 48.1 minutes of wall time and 192.3 CPU minutes (user time) in run L,
against 77.9 and 296 in run I. On a 2-core machine that is about 110 minutes, close to the 120 minutes that CI may have,
because the planted power-down fault runs its 17-minute bench alone after the spec check. The
longest single run is the pulser at fast_hot, 27.4 minutes.

## Commands

| Command | What it does |
|---|---|
| `make doublet` | main job: the macro at code 6, where the typical search ends, answering one trigger through `signoff sim` at one corner (`CORNER=typ` by default), printing the doublet's figures and plotting it to `build/sim/doublet/typ/doublet.png`. It builds what it simulates and takes under a minute on a fresh clone |
| `make check` | tests: `make deps`, then `make rtl` and `make test` |
| `make deps` | installs numpy, scipy, pytest and matplotlib with pip into the interpreter that `PYTHON` names (default `python3`) |
| `make test` | runs the tests of the measurement code, the logic and the scripts (pytest) and installs nothing |
| `make pulser` | the whole pulser bench at one corner: power-down, wake, an aborted and a whole search, and three triggers |
| `make pulser_crossed` | the whole pulser bench at fast_low and slow_high, one core each, with the figures in `build/crossed/pulser-DATE.txt` |
| `make layout` | draws the core from the kit's PCells into `build/layout/core.gds` (with `$PYTHON_EXE`, which has the klayout module), for `signoff/core.toml`, and writes its extraction with merged fingers to `build/layout/core_pex.spice` for the long benches, and with every finger its own device to `build/layout/core_fingers.spice` for the imbalance bench |
| `make logic` | runs the kit's OpenROAD flow on the switched part of trim_ctrl into `build/flow` (`flow/run.sh`) and writes its netlist as kit-cell SPICE to `build/logic/trim_ctrl.sp` for the powerdown bench |
| `make model` | the model bench at the four locked corners into `build/sim/model`, then the model's records (`doc/model_*.png` and `.csv`) |
| `make blocks` | every block bench of `benches/blocks/blocks.toml` at one corner (`CORNER=typ`), the range bench among them |
| `make crossed` | every block bench at fast_low, slow_high and slow_cold, with the figures in `build/crossed/crossed-DATE.txt` |
| `make drift` | the lobes at code 6 with VDD stepped by 5 % at each locked corner, for the error budget |
| `make signoff` | `signoff run signoff/lompulse.toml`, every bench at every corner of its rows |
| `make plots` | the datasheet plots in `doc/` from the pulser waveforms of a sign-off run (`SIGNOFF_RUN`, by default `build/signoff/lompulse/spec`), each naming `RUN_NAME` |

`make doublet CORNER=fast_hot` runs the main job at another corner, still at code 6, which is
not the code the search ends at there. The doublet bench's run folder, with the deck, its log and
the waveform `doublet.raw`, is `build/sim/doublet/CORNER/spec/doublet/CORNER`. `make pulser`
starts in a 100 us power-down, wakes, aborts one search with a PD pulse and runs one whole search
before its three armed triggers, and takes about 20 minutes at typ on one core (run L). Every
target that simulates builds the cosimulated logic and the layout first, and `make signoff` the
flow's netlist too. `make check` takes under a minute once the packages are installed. On a fresh
clone of release 0.5 with an empty HOME (2026-12-22, 01:20 UTC, beside a sign-off run) `make
doublet` took 59 s, layout build included, and printed lobes of 604.4 and 603.8 ps, and `make
check` took 19 s with 178 tests passed.

## Sign-off

`signoff` is a required tool. It is installed on the project's machines and is not part of this
repository. `signoff run signoff/lompulse.toml` runs every bench of the configuration at its
corners, with the mismatch samples where a row asks for them, and holds each figure to the locked
limits in `signoff/lompulse.limits.toml`, a copy of the specification's. `signoff run
signoff/core.toml` checks the drawn core (DRC, LVS, extraction) and its own row. The last line of
each run is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, and SIGNOFF FAIL that something failed that is not.
CI (`.ci/run`) builds the layout and the logic, runs the tests and then `signoff run` on each
configuration, and prints the pending list.

In run L (2026-12-22, 01:13 to 02:01 UTC), `signoff run signoff/core.toml` ended with `SIGNOFF PASS core: 5 passed; not applicable: lock, lef, rebuilt, goals`, and `signoff run signoff/lompulse.toml` with `SIGNOFF OPEN lompulse (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals`. Its spec check passed 23 of 24 items, the one open item being the project's row powerdown_budget (866.5 nA against 650 nA), and its three planted faults were caught. `.ci/run` exited with 0 after 178 tests passed. The clean clone had no `../shared`
beside it, so the lock check was not applicable there; `signoff run signoff/lompulse.toml --only
lock` in the working copy passed 2 of 2 items. `signoff/pending` holds the project's own rows
(the plan's rules that release 0.5 does not meet yet and the open items of the benches) and the
project's row powerdown_budget. The commits after e71a3b9 change only documents, the records of
`make model` and `make plots`, the reasons of `signoff/pending`, and a comment and the legend of
the lobe plot in `measurements/model_records.py` (its 6 tests pass).

## Requirements

ngspice 45 with the Icarus bridge (`ivlng`), Icarus Verilog, the ihp-sg13g2 PDK under `$PDK_ROOT`,
KLayout's Python module in the interpreter that `$PYTHON_EXE` names, OpenROAD-flow-scripts under
`$FLOW_HOME` (the folder that holds its flow Makefile) with its `yosys` and `openroad` on the path,
Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`. `make deps` installs the Python
packages without a user folder or pip cache, so it works with an empty HOME, and `make test` then
runs without network access.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells` | one SPICE subcircuit a block, logic_power, and the core and pulser levels |
| `rtl` | `trim_ctrl.sv`, its two cosimulation tops (the switched part, and the whole logic with logic_power's function for the pulser deck), and the gate-level twin of logic_power for the logic bench |
| `flow` | the OpenROAD flow script of the switched trim logic, its configuration and constraints, and the writer of its netlist as kit-cell SPICE |
| `model` | the real-number SystemVerilog model of the pulser, its ring and its Icarus bench |
| `benches` | the ngspice decks of the sign-off benches, `blocks` for the block benches, `logic` for the logic bench and the reset test, and `model` for the model bench's deck |
| `measurements` | figures from the decks' waveforms (lobes, doublets, band energy, trim error, common mode) and the model bench |
| `tests` | tests of the measurements, the logic and the scripts, with their inputs in `tests/cases` and the planted faults in `tests/faults` |
| `layout` | the KLayout script that draws the core, the finger merge of its extraction, its plot script and the core's own deck |
| `doc` | datasheet, model, design review, design notes, error budget, crossed corners, their plots and the plot script |
| `signoff` | the sign-off configurations (the pulser, and the drawn core), the locked limits and the pending list |
