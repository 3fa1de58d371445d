# Crossings

The corners count as closed only with the crossings of the specification run as well: slow at 85 C, fast at -40 C, fast at 1.08 V at both temperatures, and typical transistors with wcs and with bcs passives.

## What was run

One run per crossing of the crossing probe, `benches/crossing.sp` with `cinchclock/benches/crossing.py`: the whole macro on the extracted core, released at 2 ns with VCTRL = VDD, 200 ns, figures over the last 40 ns. The probe exercises every block at once (vtoi, replica_bias, the core, current_amp, i2cmos, duty_loop, park_delay, the divider, the sequencer and the gate), at the top of the range, where the output path is hardest pressed. The runs were made in the design phase through a lab header with the kit's corner libraries (ngspice 45, one thread, `reltol=1e-4 xtrtol=7` as in the configuration), because the typical-with-wcs and typical-with-bcs cases are not corners of the configuration; the slow and typical lines used a netlist whose clamp reference was one 4u/4u device in place of the two 2u/4u units in parallel that the schematic now holds, which carry the same 20 uA. The transistor crossings can be repeated with `signoff sim signoff/cinchclock.toml crossing --corner slow --at temp=85` (and `--corner fast --at temp=-40`, `--corner fast --at vdd=1.08 --at temp=-40,85`).

The block benches `bias_swing`, `bias_vtoi` and `core_ratio` were not run at the crossings; the probe stands for them here.

## Results of this revision

After the replica loop, vtoi and TAILB changes of this revision, the four transistor crossings were rerun through `signoff sim` (extracted core, the configuration as committed; the commands above). The probe deck had lacked a `delete all` before its `resume`, so through signoff sim it stopped at its 2 ns breakpoint and gave no figure; the lab header of the first table did not have that fault. The deck now clears the breakpoint.

| Case | clk_int at 200 ns | Duty of clk_int | a - b, peak to peak | Sum minus 1.5 I0 on the loads, peak to peak | Swing | VBP |
|---|---|---|---|---|---|---|
| slow at 85 C | 1.064 GHz | 51.4% | 186 mV | 134 mV | 325 mV | 0.14 V |
| fast at -40 C | 1.536 GHz | 51.3% | 166 mV | 113 mV | 219 mV | 0.43 V |
| fast at 1.08 V, -40 C | 1.397 GHz | 51.1% | 166 mV | 115 mV | 222 mV | 0.22 V |
| fast at 1.08 V, 85 C | 1.387 GHz | 52.0% | 98 mV | 70 mV | 228 mV | 0.22 V |

Every rerun case clocks at VCTRL = VDD. At slow and 85 C the top is now 1.064 GHz at 200 ns, and VBP still sits at 0.14 V with the swing 325 mV, so the loop regulates near its floor there. The decision signal is still under the 150 mV peak (300 mV peak to peak) of the output-path rules in every case. The crossings with typical transistors and wcs or bcs passives were not rerun: they are not corners of the configuration, and the lab header of the first table was not kept.

## Results of the previous revision


| Case | clk_int at 200 ns | Duty of clk_int | a - b, peak to peak | Sum minus 1.5 I0 on the loads, peak to peak | Swing | VBP |
|---|---|---|---|---|---|---|
| typical (tt, 1.2 V, 27 C) | 1.37 GHz | 51.2% | 217 mV | 134 mV | 263 mV | 0.25 V |
| slow (ss, 1.08 V, -40 C, wcs) | 1.22 GHz | 50.7% | 273 mV | 172 mV | 317 mV | 0.11 V |
| slow at 85 C | 1.01 GHz, still rising | 51.4% | 201 mV | 150 mV | 391 mV | 0.14 V |
| fast (ff, 1.32 V, 85 C, bcs) | 1.54 GHz | 51.9% | 91 mV | 61 mV | 226 mV | 0.42 V |
| fast at -40 C | 1.51 GHz | 51.3% | 165 mV | 111 mV | 217 mV | 0.43 V |
| fast at 1.08 V, -40 C | 1.38 GHz | 51.0% | 173 mV | 117 mV | 220 mV | 0.23 V |
| fast at 1.08 V, 85 C | 1.38 GHz | 51.7% | 125 mV | 88 mV | 240 mV | 0.22 V |
| typical with wcs passives | 1.28 GHz | 51.0% | 248 mV | 144 mV | 276 mV | 0.28 V |
| typical with bcs passives | 1.36 GHz | 51.3% | 175 mV | 116 mV | 246 mV | 0.26 V |

Every case clocks at VCTRL = VDD, and the top of the range spreads over 1.54 to 1.01 GHz, 1.52 to 1. Three findings stay open and are listed in `signoff/pending` under `crossings`:

- At slow and 85 C the replica loop has lost regulation (VBP at 0.14 V and the swing 391 mV against its reference), and the frequency is still rising at 200 ns, so the top there is at the 1.0 GHz limit and wake_settle is not met.
- The decision signal a - b is under the 150 mV peak of the output-path rules in every case (its peak is half the figures above), and lowest at fast, 85 C.
- At slow at both temperatures VBP sits near its floor: the loads carry the 80 uA top current only with the swing above its reference.
