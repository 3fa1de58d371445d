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
 clk_int ──► sg13g2_lgcp_1 (GATE) ──► CLK_OUT
 PD ──► park_delay ──► PARK (delayed on the rising edge only), start-up BOOST
```

| Block | Function |
|---|---|
| vtoi | bottom-sensed VCTRL pair under a clamp from a 20 uA PMOS reference, a 2.5 uA floor, a 1 uA keep-alive and a start-up boost, mirrored by four into the tail diode that sets VBN; a second tail bias, TAILB, from its own diode at 80 uA for the output path and the cascodes |
| replica_bias | PMOS-input OTA with follower level shifters, a replica half cell and a Miller capacitor with a nulling resistor, which set VBP so that the replica drops the swing of an rsil and PMOS-diode reference; unity-gain 27 to 96 MHz over five corners (stability bench, this revision) |
| delay_cell | NMOS pair 10u/0.13u, NMOS tail 4u/1u at VBN, PMOS loads 1.4u/0.13u at VBP, park switches with dummies |
| gm_cell | two gain stages (12u/0.5u and 8u/0.4u pairs) ahead of a steering pair on a tail of two half units (I0 = 125 uA) |
| combiner | sum, dump and reference rsil loads of 1.8 kOhm, and 1.5 I0 from three half units under a replica of the steering device |
| current_amp | two differential pairs, sum and dump each against the reference, on 3 kOhm rsil loads |
| i2cmos | resistor-loaded NMOS pre-amp, common-gate fold into NMOS mirrors, current-loaded gain stages with a switched keeper, CMOS clock driver |
| duty_loop | senses the average of clk_int through NOR gates and RC filters, and corrects a and b with a pair on a 5 uA tail |
| park_delay | delayed park after PD rises, immediate release, and the start-up boost pulse |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VCTRL | analog in | 0 V to VDD |
| IREF | analog in | 20 uA sunk into the macro from the bench reference, present whenever VDD is |
| PD | digital in | high parks the macro, and must be high while VDD and IREF ramp up |
| CLK_OUT | digital out | gated clock, low until READY and low in power-down |
| READY | digital out | high once the sequencer has counted 32 edges of clk_div8 after its reset synchroniser, 272 clk_int cycles after release |

PD clears READY at once. READY's fall reaches GATE on rising edges of clk_int, so the last CLK_OUT pulse is whole, and only then does the delayed park stop the ring, about 20 ns after PD rises at typical.

## Results

The figures below come from this revision's `signoff sim` runs of each bench at each corner (the commands in the design notes and the Crossings document), on the circuits of commit afdf202, and from the clean-clone CI run of commit 736b935 (section CI), which repeats the same decks with the same seeds; the power-down figures come from that CI run. Every macro row runs on the capacitance extraction of the drawn core (vco_core) with the other blocks from their schematic netlists. Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. Rows that give no figure, or miss, stand in `signoff/pending` with their reason.

| Figure | Limit | Measured | Bench, corners, source |
|---|---|---|---|
| CLK_OUT frequency at VCTRL = VDD | at least 1.0 GHz | typical 1.286 GHz at 85 C, no figure at -40 C (operating point lost); slow 1.176 GHz (-40 C) and 1.064 GHz (85 C); fast 1.536 and 1.531 GHz | span, every corner at -40 and 85 C, extracted core |
| CLK_OUT frequency at VCTRL = 0.3 V | at most 0.5 GHz | typical 0.261 GHz at 85 C, no figure at -40 C; slow 0.174 and 0.190 GHz; fast 0.272 and 0.385 GHz | span, as above |
| Linearity over the middle 80% of the span | at most 5% (stretch 3%) | 1.69% | linearity, typical, extracted core |
| Gain over that band | none | 2.73 GHz/V | linearity, typical |
| Duty cycle at 1.0 and 0.5 GHz | 42 to 58% | typical 48.9 to 49.9%; slow 47.8 to 49.8%; fast no figure, the ring stops for about 10 ns after each step of the search | duty, every corner |
| Duty cycle over 10 typical mismatch samples | 42 to 58% | 43.9 to 55.0% in samples 1, 2, 4, 6 and 10; no figure in samples 3, 7, 8 and 9 (the search lands more than 1% off) and 5 (operating point lost) | duty, 10 samples |
| First full-swing edge and settling after PD falls (VCTRL = 0.3 V and VDD) | 20 ns, 150 ns | typical 9.3 and 10.1 ns, 81.7 and 43.5 ns; slow 11.7 and 11.8 ns, 95.5 and 31.4 ns; fast no figure, every third cycle runs 6% slow | wake, every corner |
| Power-down current | at most 5 uA | typical 0.168 uA, slow 0.125 uA, fast 1.530 uA | pd, every corner |
| Start-up at VCTRL = VDD over 30 mismatch samples | at least 1.0 GHz | 19 samples settle at 1.126 to 1.241 GHz; samples 5, 11, 26 and 27 read 0.765, 0.799, 0.802 and 0.584 GHz (clk_int drops cycles); 7 samples lose their operating point | startup, slow |
| Active supply current at 1.0 GHz | at most 3 mA | 2.87 mA at 0.997 GHz | supply, typical |
| Frequency pushing from a 5% VDD step at 1.0 GHz | at most 30%/V (own row) | 28.8%/V | supply, typical |
| CLK_OUT over ring frequency | 2.97 to 3.03 | at VCTRL = VDD 3.0000 typical, 2.9997 slow, 3.0000 fast; at 0.3 V 3.0004, 3.0009 and 2.9992 | function, every corner |
| Summed Gm current's crossings over ring frequency, core alone | 2.97 to 3.03 | 2.9995 to 3.0017 over typical, slow and fast | core_ratio, extracted core biased by the macro's bias blocks |
| Replica loop phase margin, floor and top | at least 45 degrees | 74.3 and 80.5 typical, 69.2 and 69.8 slow, 65.3 and 82.0 fast | stability, every corner |
| Duty loop: overshoot after a 12 mV offset step | at most 20% (own row) | 0% | duty_loop_step, typical, converter and duty loop from schematics |
| Supply ramp under PD, then release: CLK_OUT edges and runts before READY | 0 (own rows) | 0 and 0 | supply_ramp, typical |
| Supply ramp: clk_int cycles from release to READY | at least 264 (own row) | 268 | supply_ramp, typical |
| Period jitter at 1.0 GHz (stretch) | at most 2 ps | 2.91 ps, the ring only | jitter, typical |

The latest commit changes three things after the runs of that table: the duty loop's tail is 20 uA instead of 5 uA, the upper VCTRL device of vtoi is 12u/0.5u instead of 24u/1u, and every macro bench takes ngspice's transient operating point (design notes). Runs of those circuits through `signoff sim`, extracted core:

| Run | Result |
|---|---|
| startup at slow, 30 samples (operating point by the fallback setting `optran 1 1 1`) | every sample settles, 1.105 to 1.240 GHz |
| span at typical, -40 C (before the duty-loop and vtoi changes) | 0.216 GHz at 0.3 V, 1.347 GHz at VDD |
| duty at typical | 49.4 to 50.2% |
| duty at fast | the 1.0 GHz window runs at 1.0203 GHz, 2.0% off, refused |
| duty at slow (fallback setting) | operating point lost, no figure |
| duty at slow (transient operating point, as committed) | 48.6 to 50.3% at 1.002 and 0.501 GHz |
| span at slow, as committed | 1.176 and 0.174 GHz at -40 C, 1.063 and 0.191 GHz at 85 C |
| span at fast, as committed | 1.536 and 0.279 GHz at -40 C, 1.531 and 0.384 GHz at 85 C |
| wake at slow, as committed | 11.9 and 12.1 ns to the first edge, 95.3 and 44.0 ns to settle |
| wake at fast, as committed | no figure, the three-phase skew of the drawn core |
| pd at slow, as committed | 0.125 uA, last pulse whole, no runts |
| function at slow, as committed | 2.9996 at VCTRL = VDD, 3.0013 at 0.3 V |
| function at fast, as committed | 3.0032 at VCTRL = VDD, 3.0006 at 0.3 V |
| duty_loop_step at typical | 7.36% overshoot |
| bias_vtoi at slow | I_cont 71.8 uA at VDD - 0.1 V and 79.1 uA at VDD, lower VCTRL device 81 mV into triode |

The other rows of the table, and CI, were not rerun on these circuits.

The block bench `bias_vtoi` at slow (`signoff sim signoff/cinchclock.toml bias_vtoi --corner slow`, this revision) gives I_cont of 75.5 uA at VCTRL = VDD - 0.1 V and 79.1 uA at VDD, with the lower VCTRL device 53 mV into triode at VDD - 0.1 V, and 20.9% per volt of supply pushing on I_cont alone; at typical I_cont is 7.26 uA at VCTRL = 0.3 V and 86.5 uA at VDD. `bias_swing` at typical gives a swing reference of 246.3 to 255.0 mV over -40 to 85 C.

The four transistor crossings (slow at 85 C, fast at -40 C, fast at 1.08 V at both temperatures) were rerun in this revision with the crossing probe through `signoff sim` and are tabled in the Crossings document: every case clocks at VCTRL = VDD, from 1.064 to 1.536 GHz on clk_int 200 ns after release, with the decision signal a - b at 98 to 186 mV peak to peak. The typical crossings with wcs and bcs passives were not rerun.

`make mc VDD=1.08 TEMP=-40 SAMPLES=100` was not run: at the mean run times of the clean-clone CI run of commit 0a0c28a (92 s for a start-up sample, 910 s for a duty sample), its 100 start-up and 100 duty samples need more CPU time than this revision's work allowed. Its result is listed as mc_100 in `signoff/pending`.

The main open problems are the output path's decision signal, which is under the 150 mV peak of the output-path rules and which loses cycles in some slow mismatch samples; the ring stopping for about 10 ns after each VCTRL step at fast; a systematic skew between the three output phases that grows to 6% of a cycle at fast; and operating points that ngspice does not find in some slow mismatch samples with PD high. The design notes record each, with the attempts made.

## Layout

`layout/vco_core.tcl` draws the core (six delay cells, the six Gm cells and the combiner) in Magic with the kit's device generators: the ring folded into two rows, cells 1 to 3 over 6 to 4, so that the crossed link is as short as the others; each differential pair in an ABBA row with dummies at its ends; the Gm tails and the 1.5 I0 half units in one common-centroid array; matched rsil bars for the sum, dump and reference loads. Ports are labelled on metal in the top cell.

```
make layout    # draw build/layout/vco_core.gds and its picture, then DRC and LVS through signoff
make pex       # extract the core, rerun its bench, and run span, duty and function on it
make picture   # copy the layout picture into doc/vco_core_layout.png
```

The core measures 146.8 um by 57.0 um, 8373 um2 (`vco_core.area_um2` of the core sign-off), and its extraction adds 904 fF of wiring, 13.9 to 16.2 fF on each ring net. DRC has no error and LVS matches in the core sign-off, and its planted fault (the crossed link drawn straight) fails LVS as it must. At slow, the core bench's output frequency 40 to 70 ns after release falls from 1.348 GHz on the schematic core (`signoff sim signoff/cinchclock_core.toml core --corner slow --schematic`) to 0.997 GHz on the extracted core, an extraction loss of 26%. The extracted top at slow, settled after READY in the span bench, is 1.151 GHz at -40 C and 1.036 GHz at 85 C. `doc/vco_core_layout.png` is drawn by `layout/picture.py` with KLayout through `$PYTHON_EXE` (`make picture` copies it from the build).

![vco_core layout](doc/vco_core_layout.png)

## Using cinchclock

You need ngspice 45 with XSPICE and its `vlnggen` script, Verilator, xschem, Magic and Netgen, KLayout's Python module in `$PYTHON_EXE` (default `/opt/eda/bin/python3`), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy and scipy, and the project's sign-off tool `signoff`. The testbenches run through `signoff sim`, which supplies the kit's models for each corner.

Build the netlists and the sequencer library, then run the macro at typical:

```
make build
make typ
```

Run the tests:

```
make test
```

Other targets run the same benches elsewhere: `make corners` at the slow and fast corners, `make mc VDD=1.08 TEMP=-40` the mismatch benches at one supply and temperature (`CORNER` and `SAMPLES` can be set too), and `make wake VDD=1.08 TEMP=85` the wake-up bench. `make signoff` runs `signoff run signoff/cinchclock.toml`. Only a run whose last line reads SIGNOFF PASS is signed off. Everything that is not met or not built yet is listed in `signoff/pending`.

## CI

`.ci/run` installs the Python packages, builds the netlists, the sequencer library, the drawn core and its picture, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints the pending list.

The clean-clone run of commit 736b935 with an empty HOME took 66 minutes on 8 cores (484 CPU-minutes) and exited 0: SIGNOFF OPEN for the macro (13 of 28 items met, every other one in `signoff/pending`) and SIGNOFF PASS for the core. That is over the 30-minute aim (ci_time in `signoff/pending`). A first clean-clone attempt on commit afdf202 was stopped after 50 minutes, because its span run at typical, -40 C had lost its operating point, a row that the pending list did not yet hold. Each ngspice run is single-threaded. The seconds below are each run's wall time in the 736b935 run, from its deck's writing to its log's last line, with up to eight runs sharing the eight cores.

| Bench | Runs | Seconds per run (mean) | Seconds per run (longest) |
|---|---|---|---|
| duty | 13 | 1032 | 1446 |
| span | 6 | 631 | 926 |
| pd | 6 | 499 | 537 |
| startup | 30 | 84 | 114 |
| function | 3 | 622 | 698 |
| wake | 3 | 600 | 669 |
| supply | 1 | 853 | 853 |
| linearity | 1 | 701 | 701 |
| supply_ramp | 1 | 422 | 422 |
| core | 3 | 106 | 146 |
| jitter | 3 | 101 | 127 |
| duty_loop_step | 1 | 97 | 97 |
| stability | 3 | 6 | 8 |

The extracted core costs about a fifth more per simulated ns than the schematic core did, and the duty bench and its ten mismatch samples take the largest share, because each run waits 272 clk_int cycles for READY before its search. The design review, the design notes and the crossings are under `doc/`.
