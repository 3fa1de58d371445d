# cinchclock

cinchclock is a current-mode ring VCO hard macro on IHP SG13G2. It gives a microcontroller's clock PLL a rail-to-rail clock from 0.5 to 1.0 GHz, runs from 1.08 to 1.32 V over -40 to 85 C, and has a power-down pin with a defined wake-up. A six-stage differential ring runs at a third of the output frequency. Three limiting Gm cells on cells 1, 3 (taken inverted) and 5, which are 120 degrees apart, steer a unit current I0 each into a resistive summing load. The sum steps between one and two units six times per ring period, and comparing it with 1.5 I0 from the same bias gives the output at three times the ring frequency.

The leaf cells are xschem schematics under `xschem/`. The ring core is drawn in Magic from `layout/vco_core.tcl`, and the macro's benches run on its capacitance extraction. The core's netlist and the top level are hand-written SPICE under `spice/`. The wake sequencer is SystemVerilog under `rtl/`, and the testbenches run it through ngspice's d_cosim with a Verilator build.

## Block diagram

```
 VCTRL ──► vtoi ──VBN (I_cont, clamped at 80 uA)──► replica_bias ──VBP──┐
 IREF ───► (IREF diode: floor, clamp, swing reference, I0) ─────────────┤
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
| vtoi | bottom-sensed VCTRL pair under a clamp from a 20 uA PMOS reference, a 2.5 uA floor and a start-up boost, mirrored by four into the tail diode that sets VBN |
| replica_bias | PMOS-input OTA with follower level shifters, a replica half cell and a Miller capacitor, which set VBP so that the replica drops the swing of an rsil and PMOS-diode reference |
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

All figures below come from `signoff run signoff/cinchclock.toml` in the CI run of this commit, with every block simulated from its schematic netlist (no layout is drawn yet). Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -40 C with wcs passives; fast is ff, 1.32 V, 85 C with bcs passives. Where a corner gave no figure, the reason is in `signoff/pending`.

| Figure | Limit | Measured | Bench and corners |
|---|---|---|---|
| CLK_OUT frequency at VCTRL = VDD | at least 1.0 GHz | 1.34 GHz at typical 85 C, 1.60 GHz at fast 85 C | span; no figure at typical -40 C, fast -40 C or slow |
| CLK_OUT frequency at VCTRL = 0.3 V | at most 0.5 GHz | 0.220 GHz at typical 85 C, 0.376 GHz at fast 85 C | span; as above |
| Linearity over the middle 80% of the span | at most 5% (stretch 3%) | 0.63% | linearity, typical |
| Gain over that band | none | 2.46 GHz/V | linearity, typical |
| Duty cycle at 0.5 and 1.0 GHz | 42 to 58% | 50.7 to 52.5% at typical, 49.2 to 49.3% at fast | duty; no figure at slow |
| Duty cycle over 10 mismatch samples | 42 to 58% | 50.1 to 53.4% in one sample | duty, typical; nine samples give no figure |
| First full-swing edge after PD falls | at most 20 ns | 3.6 ns at typical, 7.5 ns at slow | wake; no figure at fast |
| Frequency within 2% of settled | by 150 ns | 58 ns at typical, 69 ns at slow | wake; no figure at fast |
| READY after release at VCTRL = VDD | none | 195 ns, first CLK_OUT pulse 415 ps wide | wake, typical |
| Power-down current | at most 5 uA | 0.065 uA at typical, 0.052 uA at slow, 0.87 uA at fast | pd |
| Last CLK_OUT pulse after PD rises, PD at 0.1, 0.45 and 0.8 of a period | at least 90% of a whole pulse (own row) | 99.99 to 100.11%, no runt | pd, typical |
| Start-up at VCTRL = VDD over 30 mismatch samples | at least 1.0 GHz | 6 samples settle, at 0.37 to 1.09 GHz | startup, slow; 24 samples give no figure |
| Active supply current at 1.0 GHz | at most 3 mA | 1.22 mA | supply, typical |
| CLK_OUT over ring frequency | 2.97 to 3.03 | 3.000 at typical at both ends of the range, 2.82 at fast and VCTRL = VDD | function; no figure at slow |
| Replica loop phase margin | at least 45 degrees | 47.6 to 63.6 degrees | stability, every corner, VCTRL = 0 and VDD |
| Period jitter at 1.0 GHz, an estimate from .noise of one delay cell | at most 2 ps (stretch) | 4.4 ps at typical, 5.9 ps at fast | jitter; no figure at slow |

The first cut does its job at typical: CLK_OUT runs rail to rail at three times the ring frequency after READY. The main open problem is the current-to-CMOS converter, which stops clocking near the top of the range at cold typical, at fast above about 1.6 GHz, at slow, and under mismatch. The design notes describe it.

## Using cinchclock

You need ngspice 45 with XSPICE and its `vlnggen` script, Verilator, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with numpy and scipy, and the project's sign-off tool `signoff`. The testbenches run through `signoff sim`, which supplies the kit's models for each corner.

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

`.ci/run` installs the Python packages, builds the netlists and the sequencer library, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints the pending list. On a fresh clone with an empty HOME it took 25 minutes on 8 cores and ended SIGNOFF OPEN, with 194 CPU-minutes of ngspice runs. Each ngspice run is single-threaded, so its wall time is its CPU time.

| Bench | Runs | CPU seconds per run (mean) | CPU seconds per run (longest) |
|---|---|---|---|
| duty | 13 | 416 | 472 |
| wake | 3 | 343 | 568 |
| supply | 1 | 281 | 281 |
| span | 6 | 271 | 383 |
| linearity | 1 | 266 | 266 |
| function | 3 | 214 | 223 |
| pd | 6 | 209 | 213 |
| startup | 30 | 34 | 59 |
| jitter | 3 | 28 | 37 |
| stability | 3 | 2 | 2 |

The duty bench and its ten mismatch samples take more than a third of the CPU time, because each run waits for READY and then searches 1.0 and 0.5 GHz by the secant method. The design review and the design notes are under `doc/`.
