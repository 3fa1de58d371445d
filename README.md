# cinchclock

cinchclock is a current-mode ring VCO hard macro on IHP SG13G2. It gives a microcontroller's clock PLL a rail-to-rail clock from 0.5 to 1.0 GHz, runs from 1.08 to 1.32 V over -40 to 85 C, and has a power-down pin with a defined wake-up. A six-stage differential ring runs at a third of the output frequency. Three limiting Gm cells on cells 1, 3 (taken inverted) and 5, which are 120 degrees apart, steer a unit current I0 each into a resistive summing load. The sum steps between one and two units six times per ring period, and comparing it with 1.5 I0 from the same bias gives the output at three times the ring frequency.

The leaf cells are xschem schematics under `xschem/`. The ring core is drawn in Magic from `layout/vco_core.tcl`, and the macro's benches run on its capacitance extraction. The core's netlist and the top level are hand-written SPICE under `spice/`. The wake sequencer is SystemVerilog under `rtl/`, and the testbenches run it through ngspice's d_cosim with a Verilator build.

## Block diagram

```
 VCTRL ──► vtoi ──VBN (I_cont, clamped at 80 uA)──► replica_bias ──VBP──┐
 IREF ───► (IREF diode: floor, clamp, swing reference, I0, TAILB) ──────┤
                                                                        ▼
           ┌──────────── vco_core (drawn) ─────────────────────────────────┐
           │ delay_cell x6, one crossed link into cell 1, two rows          │
           │ gm_cell on cells 1, 3 (inverted), 5 ──► combiner (sum, dump)   │
           │ gm_cell on cells 2, 4 (inverted), 6 as matched dummy loads     │
           └──────────────────────────────┬────────────────────────────────┘
                                          ▼ sum, dump and 1.5 I0 on rsil loads
                              current_amp ──► a, b ──► i2cmos ──► clk_int
                                         ▲                         │
                                         └──── duty_loop ◄─────────┘
 clk_int ──► sg13g2_dfrbp_1 x3 (divide by 8) ──► clk_div8 ──► wake_sequencer ──► sg13g2_buf_2 ──► READY
 READY ──► sg13g2_dfrbp_1 x2 on rising edges of clk_int ──► GATE
 clk_int ──► sg13g2_lgcp_1 (GATE) ──► sg13g2_inv_1 ──► sg13g2_inv_8 ──► CLK_OUT
 PD ──► park_delay ──► PARK (delayed on the rising edge only), start-up BOOST
```

| Block | Function |
|---|---|
| vtoi | bottom-sensed VCTRL pair under a clamp from a 20 uA PMOS reference, a 2.5 uA floor, a 1 uA bias of the sense node, and start-up boosts into the sense node and the PMOS diode, mirrored by four into the tail diode that sets VBN; a second tail bias, TAILB, from its own diode at 80 uA for the output path and the cascodes |
| replica_bias | PMOS-input OTA with follower level shifters, a replica half cell and a Miller capacitor with a nulling resistor, which set VBP so that the replica drops the swing of an rsil and PMOS-diode reference; unity-gain 27 to 96 MHz over five corners (stability bench, this revision) |
| delay_cell | NMOS pair 10u/0.13u, NMOS tail 4u/1u at VBN, PMOS loads 1.4u/0.13u at VBP, park switches with dummies |
| gm_cell | two gain stages (12u/0.5u and 8u/0.4u pairs) ahead of a steering pair on a tail of two half units (I0 about 158 uA at typical, gm_step bench) |
| combiner | sum, dump and reference rsil loads of 1.8 kOhm, and 1.5 I0 from three half units under a replica of the steering device |
| current_amp | two differential pairs, sum and dump each against the reference, on 3 kOhm rsil loads |
| i2cmos | resistor-loaded NMOS pre-amp, common-gate fold into NMOS mirrors, current-loaded gain stages with a switched keeper, CMOS clock driver |
| duty_loop | senses the average of clk_int through NOR gates and RC filters, and corrects a and b with a pair on a 20 uA tail |
| park_delay | delayed park after PD rises, immediate release, and the start-up boost pulse |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VCTRL | analog in | 0 V to VDD |
| IREF | analog in | 20 uA sunk into the macro from the bench reference, present whenever VDD is |
| PD | digital in | high parks the macro, and must be high while VDD and IREF ramp up |
| CLK_OUT | digital out | gated clock, low until READY and low in power-down; driven by an sg13g2_inv_8 into one sg13g2_buf_8 and 50 fF of wire |
| READY | digital out | high once the sequencer has counted 32 edges of clk_div8 after its reset synchroniser, 268 clk_int cycles after a release from the park |

PD clears READY at once. READY's fall reaches GATE on rising edges of clk_int, so the last CLK_OUT pulse is whole, and only then does the delayed park stop the ring, about 20 ns after PD rises at typical.

## Wake sequencer

The wake sequencer (`rtl/wake_sequencer.sv`) keeps CLK_OUT low after PD falls until the ring has run for a fixed number of cycles. It is clocked by clk_div8, which a ripple divider of three sg13g2_dfrbp_1 toggle flops makes from clk_int. PARKB resets the divider, so after a park clk_div8 rises on the 4th rising edge of clk_int and on every 8th after that.

| Register | Bits | Clock | Cleared at once by | Function |
|---|---|---|---|---|
| sync | 2 | rising clk_div8 | PD high | synchronises the release of PD |
| count | 6 | rising clk_div8 | sync[1] low | counts 32 edges after the release, then holds |

READY is count[5], so it comes from a flop and cannot glitch. After PD falls, sync shifts in ones on the next two rising edges of clk_div8 and releases the counter, and READY rises on the 34th rising edge of clk_div8, the 268th rising edge of clk_int after a park. When PD was high for less than the park delay, the divider keeps its phase and READY rises 265 to 272 clk_int edges after PD falls. PD high clears READY at once, and the next release counts from zero.

READY is retimed into GATE by two sg13g2_dfrbp_1 on rising edges of clk_int, which only the delayed park resets. The clock gate sg13g2_lgcp_1 latches GATE while clk_int is low, so GATE changes while the latch is opaque and CLK_OUT starts and stops with a whole pulse. The gate drives an sg13g2_inv_1 and that an sg13g2_inv_8 at matched fanouts, so the rising and falling delays to the pin stay close and CLK_OUT keeps clk_int's duty cycle into its load. After a park GATE rises on the 270th rising edge of clk_int and the first CLK_OUT pulse begins on the 271st. When PD rises, GATE falls on the second rising edge of clk_int, and only then does the delayed park stop the ring and reset the divider and the retiming flops.

```
                   1     2     3        33    34    35
          ____                                               _______________
PD            |___________________...__________________...__|
                    __    __    __       __    __    __       __    __
clk_div8  _________|  |__|  |__|  ...___|  |__|  |__|  ...___|  |__|  |_____
                          ________   __________________   __
released  _______________|        ...                  ...  |_______________
count     0                     1        31    32         0
                                               ________   __
READY     ________________________..._________|        ...  |_______________
                                                 ______   _____
GATE      ________________________...___________|      ...     |____________
                                                  _   _    _
CLK_OUT   ________________________...____________| |_| ...| |_______________
```

The CLK_OUT pulses are not drawn to scale, since eight of them fall in each clk_div8 period. In simulation the RTL runs inside the transistor benches through ngspice's d_cosim and a Verilator build. It also has two benches of its own in Icarus, which `make sequencer` runs (`rtl/tb/run_sequencer.sh`):
- `rtl/tb/wake_sequencer_tb.sv` checks READY against a reference model that counts clk_div8 edges since PD fell, over several clock periods and a jittered clock, releases and PD pulses just before and after clock edges, pulses shorter than a clk_div8 period, PD during the count and a clock that stops high or low and restarts. It prints `failures`.
- `rtl/tb/wake_sequencer_reset_tb.sv` drives PD high from power-up with the clock stopped low, stopped high and running, and prints `unknown_outputs`, the READY samples that are x or z after reset.

`make flow` (`flow/run.sh`) takes the sequencer through the kit's stock OpenROAD flow (ORFS) on a 96 um by 96 um floorplan, with clk_div8 at 5.0 ns, and times the routed block at the slow and the fast Liberty corner, one at a time, with a 5% derate. It prints the worst setup and hold slack and the sum of router DRC, KLayout DRC (less the chip-level density rules), antenna, slew, capacitance and fanout violations.

## Model

`cinchclock/model.py` is the macro's behavioural model. The output runs at three times the ring, so f_out = 3 / (12 t_d), and the stage delay has a large-signal and a small-signal part, t_d = C_node (kappa V_sw / I_cont + 1 / (G sqrt(I_cont))). The vtoi sets I_cont from VCTRL by a power law near the square law over the IREF floor, under a soft clamp, and the replica holds the swing V_sw. From these the model gives the gain, the linearity, the supply pushing (with the ring's own supply coefficient s_ring), the duty error from the Gm input offsets and the clock gate's skew, the frequency spread over mismatch and an estimate of the period jitter from .noise of one delay cell. The module's docstring gives each equation and each parameter's unit.

The bench `model` (`cinchclock/benches/model.py`) fits the model at each corner to block simulations of the same corner: the vtoi's DC transfer with one balanced delay cell (I_cont, the replica swing, and both again at 5% more supply), the cell's node capacitance and output noise, and the drawn ring, extracted, at five control points with its bias held at the vtoi's and the replica's DC levels. It then runs the whole macro from VCTRL = VDD down to 0.3 V in five held steps and prints `model.error_pct`, the largest error of the model against clk_int, which the row model_agreement holds at every corner. `make model` runs it at the three corners and prints the fitted parameters, the error, the frequency against VCTRL, the spread over 100 model samples and the jitter against frequency. Those long records come from the model only.

## Results

The figures below come from the clean-clone CI run of commit 22abe7f (section CI), with the drawn core extracted (vco_core) and the other blocks from their schematic netlists. Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. The macro benches run with reltol 1e-3, which resolves frequencies to about 0.5% and duty cycles to about 0.3 point (design notes, "Solver settings and the time of CI"). The datasheet (`doc/datasheet.md`) tables every row from the same run. Rows that give no figure, or miss, stand in `signoff/pending` with their reason.

| Figure | Limit | Measured | Bench, corners, source |
|---|---|---|---|
| CLK_OUT frequency at VCTRL = VDD | at least 1.0 GHz | typical 1.451 GHz (-40 C) and 1.426 GHz (85 C); slow 1.249 and 1.124 GHz; fast 1.707 and 1.746 GHz | span, every corner at -40 and 85 C, extracted core |
| CLK_OUT frequency at VCTRL = 0.3 V | at most 0.5 GHz | typical 0.231 and 0.253 GHz; slow 0.193 and 0.198 GHz; fast 0.281 and 0.380 GHz | span, as above |
| Linearity over the middle 80% of the span | at most 5% (stretch 3%) | 1.81%, gain 2.90 GHz/V | linearity, typical |
| Duty cycle at 1.0 and 0.5 GHz, CLK_OUT into one sg13g2_buf_8 and 50 fF of wire | 42 to 58% | typical 50.13 to 51.01%; slow 48.80 to 50.85%; fast 49.72 to 50.16% | duty, every corner |
| Duty cycle over 10 typical mismatch samples | 42 to 58% | eight samples give a figure, from 35.86% (sample 5) to 60.81% (sample 1); samples 8 and 9 give none | duty, 10 samples |
| Phase spread of the three output phases at VDD and at 1.0 GHz | at most 2% (own row) | typical 0.32%, slow 0.85%, fast 1.31% | duty, every corner |
| First full-swing edge after PD falls, VCTRL = 0.3 V and VDD, each released from a long park | at most 20 ns | typical 9.33 and 9.32 ns; slow 11.57 and 11.56 ns; fast 7.79 and 7.78 ns | wake, every corner |
| Settling within 2% after PD falls, VCTRL = 0.3 V and VDD, each released from a long park; settled is the mean over the last 200 ns of 600 ns at 0.3 V and over the last 50 ns before the record ends, 12 ns after READY, at VDD | at most 150 ns (at 0.3 V also an own row) | typical 55.1 and 49.3 ns; slow 65.2 and 22.4 ns; fast 43.6 and 64.3 ns | wake, every corner |
| Power-down current | at most 5 uA | typical 3.08 uA, slow 0.59 uA, fast 4.87 uA | pd, every corner |
| Last CLK_OUT pulse after PD rises, as a share of the pulses before; runts after it | at least 90% (own row); 0 | 100.2, 100.3 and 100.4% at phases 0.1, 0.45 and 0.8 of a period; no runt | pd, typical |
| Start-up at VCTRL = VDD over 30 mismatch samples | at least 1.0 GHz | 23 samples at 1.137 to 1.317 GHz; samples 9, 11, 15 and 25 at 0.859, 0.841, 0.845 and 0.866 GHz; samples 14, 20 and 28 give no figure | startup, slow |
| Active supply current at 1.0 GHz | at most 3 mA | 2.748 mA at 1.000 GHz | supply, typical |
| Frequency pushing from a 5% VDD step at 1.0 GHz | at most 30%/V (own row) | 36.8%/V | supply, typical |
| CLK_OUT over ring frequency, VCTRL = VDD and 0.3 V | 2.97 to 3.03 | 2.9995 and 3.0015 typical, 3.0001 and 2.9958 slow, 3.0002 and 3.0008 fast | function, every corner |
| clk_int over three times the ring frequency after VCTRL steps and a 1 ns PD pulse | at most 1% (own row) | 0.07% typical, 0.08% slow, 56.8% fast (missed: the ring stops after the step to 0.3 V and runs again as the window opens) | step_ratio, every corner |
| Summed Gm current's crossings over ring frequency, core alone | 2.97 to 3.03 | 2.9989 typical, 3.0004 slow, 2.9975 fast | core, extracted core |
| Replica loop phase margin, floor and top | at least 45 degrees | 67.4 and 79.6 typical, 52.4 and 68.7 slow, 62.8 and 81.6 fast | stability, every corner |
| Duty loop: overshoot after a 3 mV offset step | at most 20% (own row) | 0% | duty_loop_step, typical |
| Supply ramp under PD, then release: CLK_OUT edges and runts before READY; clk_int cycles to READY | 0, 0; at least 264 (own rows) | 0, 0; 269 | supply_ramp, typical |
| clk_int edges with the core's tail bias at VSS | 0 (own row) | none in 1 us at any corner | stopped_ring, every corner |
| Model against the macro's clk_int, VCTRL from 0.3 V to VDD | at most 3% | 2.18% typical, 1.43% slow, 2.07% fast | model, every corner, model and extracted core |
| Sequencer bench failures; unknown outputs after reset | 0; 0 | 0; 0 | sequencer, Icarus |
| Routed sequencer: worst setup and hold slack at the slow and fast corners with a 5% derate; violations | at least 0 ns; 0 | 1.931 ns and 0.130 ns; 0 | flow, ORFS |
| Period jitter at 1.0 GHz (stretch) | at most 2 ps | 3.16 ps typical, 2.49 ps slow, 5.29 ps fast, the ring only | jitter, every corner |

Over the ten typical samples the duty cycle and the phase spread read as follows (same run). Samples 8 and 9 give no figure, because clk_int drops cycles at VDD and their CLK_OUT window there holds fewer than nine full-swing cycles.

| Sample | Duty at 1.0 GHz | Duty at 0.5 GHz | Phase spread at VDD and 1.0 GHz |
|---|---|---|---|
| 1 | 47.43 to 51.19% | 53.06 to 60.81% | 8.72 and 8.09% |
| 2 | 43.69 to 47.93% | 43.15 to 49.08% | 17.39 and 14.31% |
| 3 | 52.98 to 54.03% | 49.08 to 53.36% | 19.04 and 20.18% |
| 4 | 45.30 to 47.38% | 39.40 to 49.42% | 14.11 and 10.13% |
| 5 | 45.65 to 53.13% | 35.86 to 51.12% | 25.31 and 23.14% |
| 6 | 49.04 to 60.26% | 50.38 to 60.34% | 16.90 and 10.13% |
| 7 | 45.63 to 48.06% | 43.71 to 46.07% | 4.45 and 4.68% |
| 10 | 48.25 to 52.45% | 47.46 to 56.64% | 22.85 and 21.28% |

This revision adds and removes devices in vtoi, and which samples miss changed with it, here and in the start-up samples (samples 9, 11, 15 and 25 low and 14, 20 and 28 without a figure, against 1, 7 and 13 and 8, 23 and 25 in the run of commit 2eac914); that was not traced further.

In each sample the duty of CLK_OUT repeats a three-cycle pattern, one value for each Gm cell, and the three output phases run periods up to 25% apart, so the misses come from offsets in the output path that the duty loop does not remove. The start-up samples at slow that read low lose one output pulse in three in the converter's single-ended path (design notes, "Output cycles lost in slow start-up samples").

The model's parameters and figures at each corner, from the same run (`python3 -m cinchclock.model_report` on its model folder):

| Parameter or figure | typical | slow | fast |
|---|---|---|---|
| I_cont floor and clamp (uA) | 8.13, 84.2 | 6.55, 75.0 | 9.93, 92.0 |
| replica swing at the clamp (mV) | 260 | 292 | 223 |
| node capacitance C_node (fF) | 44.3 | 44.4 | 44.8 |
| kappa | 0.584 | 0.489 | 0.646 |
| G (mA^0.5/V) | 49.6 | 45.3 | 62.0 |
| ring supply coefficient s_ring (%/V) | 25.1 | 26.5 | 20.1 |
| f_out at 0.3 V and VDD (GHz) | 0.228, 1.410 | 0.195, 1.266 | 0.373, 1.717 |
| VCTRL for 1.0 GHz (V), gain there (GHz/V) | 0.782, 3.40 | 0.939, 3.90 | 0.587, 3.11 |
| linearity over the middle 80% of the span (%) | 2.14 | 1.70 | 2.58 |
| pushing at 1.0 GHz (%/V) | 36.4 | 43.4 | 28.7 |
| duty sigma from the Gm inputs, gate and driver skew (points) | 0.83, 0.18 | 0.71, -0.22 | 1.34, -0.49 |
| frequency sigma over mismatch at 1.0 GHz (%) | 1.18 | 1.31 | 1.13 |
| period jitter at 1.0 GHz, estimate (ps) | 2.82 | 2.17 | 4.64 |

The duty sigma covers the Gm input pairs only, by the kit's mismatch coefficients, and the frequency sigma the VCTRL device, the VBN diode and the ring tails; the converter's offset, which sets the measured duty spread, and the vtoi mirrors are left out. `make mc VDD=1.08 TEMP=-40 SAMPLES=100` was not run; at this revision's run times (66 s a start-up sample, 509 s a duty sample, section CI) its 200 runs need about 960 CPU-minutes, and it is listed as mc_100 in `signoff/pending`.

The main open problems are the output path over mismatch (the converter's single-ended path loses one output pulse in three in seven of the 30 slow start-up samples, and the three output phases of a typical sample run periods up to 25% apart, so the duty cycle misses in four of the eight samples that give a figure), the decision signal under rule 2 of the output path at fast, the ring's stop after a large VCTRL step down at fast, which now outlasts the 50 ns before step_ratio's window, the supply pushing, and the parked operating point, which ngspice still finds only by its transient fallback. The design notes record each, with the attempts made.

## Layout

`layout/vco_core.tcl` draws the core (six delay cells, the six Gm cells and the combiner) in Magic with the kit's device generators: the ring folded into two rows, cells 1 to 3 over 6 to 4, so that the crossed link is as short as the others; each differential pair in an ABBA row with dummies at its ends; every Gm cell as the same tile, whose row beyond its VSS rail holds its two tail half units on either side of one of the combiner's three 1.5 I0 half units (a shorted dummy in the dummy tiles), so that each Gm tail node stays inside its tile; sum and dump on metal 5 across all six tiles; matched rsil bars for the sum, dump and reference loads. Ports are labelled on metal in the top cell.

```
make layout    # draw build/layout/vco_core.gds and its picture, then DRC and LVS through signoff
make pex       # extract the core, rerun its bench, and run span, duty and function on it
make picture   # copy the layout picture into doc/vco_core_layout.png
```

The core measures 10651 um2 (`vco_core.area_um2` of the core sign-off), and its extraction adds 811 fF of wiring (`vco_core.wiring_fF`), 13.5 to 15.8 fF on each ring net and 6.6 fF on each Gm tail node. DRC has no error and LVS matches in the core sign-off, and both planted faults (the crossed link drawn straight, the delay cell's loads widened in the schematic only) fail LVS as they must. At slow, the core bench's output frequency 40 to 70 ns after release falls from 1.617 GHz on the schematic core (`signoff sim signoff/cinchclock_core.toml core --corner slow --schematic`) to 1.257 GHz on the extracted core (`signoff sim signoff/cinchclock_core.toml core --corner slow`), an extraction loss of 22%. `doc/vco_core_layout.png` is drawn by `layout/picture.py` with KLayout through `$PYTHON_EXE` (`make picture` copies it from the build).

![vco_core layout](doc/vco_core_layout.png)

## Using cinchclock

You need ngspice 45 with XSPICE and its `vlnggen` script, Verilator, Icarus Verilog, xschem, Magic and Netgen, KLayout (its Python module in `$PYTHON_EXE`, default `/opt/eda/bin/python3`), Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy and matplotlib, and the project's sign-off tool `signoff`. matplotlib is not on a fresh machine, so `.ci/run` installs it with pip together with numpy, scipy and pytest. The testbenches run through `signoff sim`, which supplies the kit's models for each corner.

Build the netlists and the sequencer library, then run the macro at typical:

```
make build
make typ
```

Run the tests:

```
make test
```

Other targets run the same benches elsewhere: `make corners` at the slow and fast corners, `make mc VDD=1.08 TEMP=-40` the mismatch benches at one supply and temperature (`CORNER` and `SAMPLES` can be set too), and `make wake VDD=1.08 TEMP=85` the wake-up bench. `make signoff` runs `signoff run signoff/cinchclock.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. Everything that is not met yet is listed in `signoff/pending`.

Fit the model at each corner and print its parameters, its error against the macro and its long records, then write the datasheet's table and plots from the last sign-off run:

```
make model
make signoff
make datasheet
```

`make sequencer` runs the wake sequencer's Icarus benches and `make flow` takes it through the stock OpenROAD flow.

## CI

`.ci/run` installs the Python packages (numpy, scipy, pytest and matplotlib), builds the netlists, the sequencer library, the drawn core and its picture, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints the pending list.

The clean-clone run of commit 22abe7f with an empty HOME took 42.5 minutes on 8 cores and 299 CPU-minutes of user time, and exited 0: SIGNOFF OPEN for the macro (29 of 34 spec items met, every other one in `signoff/pending`, and its three planted faults caught) and SIGNOFF PASS for the core (DRC, LVS, its row and both of its planted faults). The clean-clone run of commit 2eac914 took 39.8 minutes and 276 CPU-minutes. This revision's wake bench runs two transients from parked operating points, one of them 600 ns at the floor, and the duty bench's first reading waits 60 ns instead of 26 ns; the duty bench took 17 CPU-minutes more, its runs simulating 431 to 714 ns against 376 to 670 ns, and the rest of the rise was not traced. A second clean-clone run on the same machine, of commit 104a86e, which changes only comments and documents, gave the same figures in 53.7 minutes and 378 CPU-minutes, each bench 12 to 48% slower; why was not traced. All three runs are over the aims of 30 minutes and 150 CPU-minutes (ci_time in `signoff/pending`), and at 299 CPU-minutes a 2-core machine would need more than the two-hour limit. Each ngspice run uses one thread (`num_threads=1` in the configurations). A bench's CPU-minutes below are the sum of its runs' times from the deck's writing to the last file of the run, with up to eight runs sharing the eight cores; a run alone on the machine took 4 and 21% less in lab runs of a duty and a start-up deck.

| Bench | Runs | Simulated per run, step limit | CPU-minutes, 22abe7f | CPU-minutes, 2eac914 |
|---|---|---|---|---|
| duty | 13 | 431 to 714 ns, 20 ps | 110.2 | 93.4 |
| startup | 30 | 80 ns, 40 ps | 32.9 | 33.9 |
| span | 6 | 333 to 431 ns, 40 ps | 26.6 | 26.4 |
| model | 3 | block runs and a 520 ns macro sweep, 50 ps | 26.4 | 25.9 |
| wake | 3 | 605 ns at 50 ps, then 179 to 246 ns at 20 ps | 22.6 | 19.4 |
| step_ratio | 3 | 348 to 448 ns, 20 ps | 21.9 | 22.4 |
| pd | 5 | 263 to 389 ns, 40 ps | 16.7 | 15.8 |
| function | 3 | 333 to 400 ns, 40 ps | 13.0 | 11.7 |
| jitter | 3 | 144 to 282 ns, and one .noise | 6.2 | 5.1 |
| supply | 1 | 313 ns, 20 ps | 5.6 | 5.4 |
| stopped_ring | 3 | 1002 ns, 100 ps | 4.6 | 4.8 |
| linearity | 1 | 390 ns, 40 ps | 3.7 | 3.6 |
| supply_ramp | 1 | 365 ns, 40 ps | 3.4 | 3.3 |
| duty_loop_step | 1 | 1500 ns of the converter and loop alone, 10 ps | 3.2 | 3.2 |
| core (core configuration) | 3 | 70 ns | 1.7 | 1.9 |
| flow | 1 | ORFS on two cores | about 1 (wall) | about 1 (wall) |
| stability | 3 | two AC sweeps | 0.4 | 0.4 |
| sequencer | 1 | Icarus | under 0.1 | under 0.1 |

The five planted faults took 102 s together, three on the macro and two on the core. Each macro run also pays for its operating point: Newton and gmin stepping, then a 1 us transient of the parked macro where they fail, 10 to 13 s of CPU time. Every run of this CI found its operating point, the runs of the six benches that use KLU included. The runs that wait for READY take 4 to 11 CPU-minutes each, and the duty bench with its ten mismatch samples is more than a third of the total. The design review, the design notes and the crossings are under `doc/`.
