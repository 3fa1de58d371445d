# Crossings

The corners count as closed only with the crossings of the specification run as well: slow at 85 C, fast at -40 C, fast at 1.08 V at both temperatures, and typical transistors with wcs and with bcs passives.

## What was run

One run per case of the crossing probe, `benches/crossing.sp` with `cinchclock/benches/crossing.py`: the whole macro on the extracted core, released at 2 ns with VCTRL = VDD, 200 ns, figures over the last 40 ns. The probe exercises every block at once (vtoi, replica_bias, the core, current_amp, i2cmos, duty_loop, park_delay, the divider, the sequencer and the gate) at the top of the range, where the output path is hardest pressed. Every case ran through `signoff sim` with the configuration's models, options and netlists. The typical-with-wcs and typical-with-bcs cases are not corners of the configuration, so they ran from a scratch configuration that holds the same benches and adds those two corners (`build/scratch/crossings.toml`, not committed). The transistor crossings can be repeated with `signoff sim signoff/cinchclock.toml crossing --corner slow --at temp=85` (and `--corner fast --at temp=-40`, `--corner fast --at vdd=1.08 --at temp=-40,85`).

The block benches `bias_swing`, `bias_vtoi` and `core_ratio` were not run at the crossings; the probe stands for them here.

## Results of this revision

Runs of the revision with the Gm cells drawn as one tile, the Gm first stage with gain and the duty loop with hysteresis (design notes, "Gm cells with gain" and "Converter and duty loop as one oscillator"). The decision signal is a - b at the current amplifier's outputs; rule 2 of the output path asks for at least 150 mV peak, 300 mV peak to peak.

| Case | clk_int at 200 ns | Duty of clk_int | a - b, peak to peak | Sum minus 1.5 I0 on the loads, peak to peak | Swing | VBP |
|---|---|---|---|---|---|---|
| typical (tt, 1.2 V, 27 C) | 1.436 GHz | 51.0% | 366 mV | 209 mV | 260 mV | 0.27 V |
| slow (ss, 1.08 V, -40 C, wcs) | 1.249 GHz | 49.6% | 350 mV | 211 mV | 294 mV | 0.13 V |
| fast (ff, 1.32 V, 85 C, bcs) | 1.766 GHz | 51.4% | 184 mV | 132 mV | 223 mV | 0.42 V |
| slow at 85 C | 1.124 GHz | 50.8% | 236 mV | 150 mV | 325 mV | 0.14 V |
| fast at -40 C | 1.712 GHz | 51.9% | 278 mV | 151 mV | 219 mV | 0.43 V |
| fast at 1.08 V, -40 C | 1.528 GHz | 51.1% | 271 mV | 156 mV | 222 mV | 0.22 V |
| fast at 1.08 V, 85 C | 1.578 GHz | 51.1% | 166 mV | 124 mV | 228 mV | 0.22 V |
| typical with wcs passives | 1.377 GHz | 50.7% | 428 mV | 235 mV | 273 mV | 0.28 V |
| typical with bcs passives | 1.500 GHz | 51.3% | 291 mV | 178 mV | 246 mV | 0.26 V |

Every case clocks at VCTRL = VDD, and the top of the range spreads over 1.77 to 1.12 GHz, 1.58 to 1. The decision signal meets rule 2 at typical, slow and typical with wcs passives, and misses it in the other six cases, most at fast (92 mV peak at 1.77 GHz) and at fast, 1.08 V and 85 C (83 mV peak); the first drawn core gave 98 to 186 mV peak to peak in the four transistor crossings. At slow and 85 C VBP still sits at 0.14 V and the swing at 325 mV, above its reference, so the replica loop regulates near its floor there. The probe's transient-only operating point failed at fast, 1.08 V and -40 C ('timestep too small'), so the deck now tries Newton first, as the macro benches do.

## Duty cycle at slow and 85 C

The duty rows run at the three corners in CI. The slow corner at 85 C was run once more with the duty bench, on the extracted core, with CLK_OUT into one sg13g2_buf_8 and 50 fF of wire on the pin's net (`signoff sim signoff/cinchclock.toml duty --corner slow --at temp=85`, commit 2eac914). It reads 49.38 to 50.66% at 1.0 and 0.5 GHz, with its windows at 1.0031 and 0.5006 GHz and a phase spread of 0.11%. The driver that makes this hold is described in the design notes ("CLK_OUT too weak for its load at slow").
