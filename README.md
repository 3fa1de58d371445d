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
| replica_bias | PMOS-input OTA with follower level shifters, a replica half cell and a Miller capacitor with a nulling resistor, which set VBP so that the replica drops the swing of an rsil and PMOS-diode reference; unity-gain 23 to 120 MHz over the corners |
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

The figures below come from `signoff run signoff/cinchclock.toml` and `signoff run signoff/cinchclock_core.toml` in the clean-clone CI run of commit 0a0c28a, which holds this revision's circuits, benches and configuration (the commit after it changes only the documents and the wording of the pending list). Every macro row runs on the capacitance extraction of the drawn core (vco_core) with the other blocks from their schematic netlists. Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. Rows that give no figure, or miss, stand in `signoff/pending` with their reason.

| Figure | Limit | Measured | Bench, corners, source |
|---|---|---|---|
| CLK_OUT frequency at VCTRL = VDD | at least 1.0 GHz | typical 1.315 GHz (-40 C) and 1.274 GHz (85 C); slow 1.151 and 1.036 GHz; fast 1.499 and 1.523 GHz | span, every corner at -40 and 85 C, extracted core |
| CLK_OUT frequency at VCTRL = 0.3 V | at most 0.5 GHz | typical 0.185 and 0.178 GHz; slow 0.117 and 0.111 GHz; fast 0.259 and 0.238 GHz | span, as above |
| Linearity over the middle 80% of the span | at most 5% (stretch 3%) | 0.96% | linearity, typical, extracted core |
| Gain over that band | none | 2.99 GHz/V | linearity, typical |
| Duty cycle at 0.5 and 1.0 GHz, and over 10 mismatch samples | 42 to 58% | no figure: the search's first VCTRL step stops the ring for about 40 ns | duty, every corner and 10 typical samples |
| First full-swing edge and settling after PD falls | 20 ns, 150 ns | no figure: the frequency still drifts by more than 2% at the end of the record | wake, every corner |
| Power-down current | at most 5 uA | 0.162 uA typical, 0.125 uA slow, 1.383 uA fast | pd, every corner |
| Last CLK_OUT pulse after PD rises, PD at 0.1, 0.45 and 0.8 of a period | at least 90% (own row) | 97.4 to 100.3%, no runt | pd, typical |
| Start-up at VCTRL = VDD over 30 mismatch samples | at least 1.0 GHz | 24 samples settle at 1.039 to 1.153 GHz; 6 samples give no figure, their operating point fails | startup, slow |
| Active supply current at 1.0 GHz, and pushing | at most 3 mA; 30%/V (own row) | no figure: the supply bench's search fails as the duty bench's does | supply, typical |
| CLK_OUT over ring frequency | 2.97 to 3.03 | at VCTRL = VDD 2.9997 typical, 3.0004 slow, 3.0006 fast; at 0.3 V 0.201, 2.497 and 0.226 | function, every corner |
| Summed Gm current's crossings over ring frequency, core alone | 2.97 to 3.03 | 3.0041 typical, 3.0059 slow, 3.0033 fast | core_ratio, extracted core biased by the macro's bias blocks |
| Replica loop phase margin | at least 45 degrees | 76.4 to 76.9 degrees at the floor, 83.1 to 89.1 degrees at the top | stability, every corner |
| Duty loop: overshoot after a 12 mV offset step | at most 20% (own row) | 0%; loop gain 0.72, settled in 11.6 ns | duty_loop_step, typical, converter and duty loop from schematics |
| Supply ramp under PD, then release: CLK_OUT edges and runts before READY | 0 (own rows) | 0 and 0, counted from VDD at 90%; CLK_OUT rises to 23.8% of VDD while VDD is under 0.6 V | supply_ramp, typical |
| Supply ramp: clk_int cycles from release to READY | at least 264 (own row) | 268, READY 362.6 ns after release | supply_ramp, typical |
| Period jitter at 1.0 GHz (stretch) | at most 2 ps | no figure: the deck's lone delay_cell is not in the macro's cell list | jitter |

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

`.ci/run` installs the Python packages, builds the netlists, the sequencer library, the drawn core and its picture, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints the pending list. On a fresh clone with an empty HOME it took 67 minutes on 8 cores and ended SIGNOFF OPEN for the macro and SIGNOFF PASS for the core, with 509 CPU-minutes of ngspice runs, over the 30-minute aim (listed as ci_time in `signoff/pending`). Each ngspice run is single-threaded; the seconds below are each run's wall time in that CI run, from its deck's writing to its log's last line, with up to eight runs sharing the eight cores.

| Bench | Runs | Seconds per run (mean) | Seconds per run (longest) |
|---|---|---|---|
| duty | 13 | 910 | 1301 |
| span | 6 | 799 | 964 |
| pd | 6 | 666 | 785 |
| startup | 30 | 92 | 119 |
| wake | 3 | 814 | 904 |
| function | 3 | 724 | 810 |
| linearity | 1 | 789 | 789 |
| supply | 1 | 721 | 721 |
| supply_ramp | 1 | 600 | 600 |
| core | 3 | 96 | 97 |
| duty_loop_step | 1 | 116 | 116 |
| stability | 3 | 5 | 5 |
| jitter | 3 | 0 | 0 |

The extracted core costs about a fifth more per simulated ns than the schematic core did, and the duty bench and its ten mismatch samples take the largest share, because each run waits 272 clk_int cycles for READY before its search. The design review, the design notes and the crossings are under `doc/`.
