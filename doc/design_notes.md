# Design notes

Each entry is a failure met while the first cut was designed, with its cause and the fix that was made. The figures come from schematic runs at the typical corner unless the entry names another.

## Replica loop latched with the loads off

The first replica OTA had the replica node on its non-inverting input. The loop was then positive, and the operating point settled with VBP at VDD and the ring stopped. The replica node now drives the diode side of the OTA, so a replica node that rises pulls VBP up.

## OTA could not pull VBP low enough

With a 5 um long-channel OTA pair and 4 um loads, VBP had to reach 0.4 V at the top current, below the source of the OTA pair, and the replica drop missed 250 mV by up to 80 mV. The OTA pair is now a narrow 0.13 um device with a large VGS, so its source sits low, and the ring loads are 2 um, so VBP stays higher. The replica half cell is twice a ring cell, which doubles the gain of the second stage of the loop.

## Replica loop marginal without Miller compensation

A capacitor from VBP to ground large enough for a stable loop at the floor current made VBP slew for tens of ns after release. The compensation is now a 96 fF cap_cmim across the replica load (Miller), which splits the poles and lets VBP settle within a few ns. The stability bench measures 52 degrees at VCTRL = 0 and 63 degrees at VDD.

## Gm drains in triode and the sum below 1.5 I0

The off side of every Gm cell drained into VDD while the sum side sat at a PMOS diode 0.5 V lower. Drain-induced barrier lowering in the 0.13 um pair then steered more than half of I0 to the off side, and the average sum was 0.5 to 2 percent below 1.5 I0. The off sides now drain into a twin diode (dump), so both drains sit at the same voltage. The dummy Gm cells on cells 2, 4 and 6 drive a second pair of diodes, with cell 4 taken inverted like cell 3, so that every ring net sees the same Miller load.

## Wide summing diodes

A PMOS diode carrying the Gm current must drop less than the NMOS threshold, or the Gm pair leaves saturation. The summing and reference diodes are 20 um wide and run near weak inversion. Their fingers are 2 um wide, because a single 40 um finger in the kit's model gave a much larger VSG than the same width in fingers.

## Current-to-CMOS converter too slow and offset

A high-impedance comparison node, an inverter with resistive feedback and a current comparator with follower feedback were tried in turn. Each was limited either by the capacitance of the wide mirror drains or by the DC imbalance of the two mirrors, which moved the crossing far from mid-swing and gave duty cycles between 40 and 85 percent. The converter is now a chain of two PMOS-input differential stages with short triode NMOS loads, two mirror-image comparators and a pair of inverters with switched keepers. The mirror outputs reach the first stage through PMOS cascodes with their gates at VSS, which hide the 20 um mirror drains. The duty bench measures 50.3 to 51.5 percent at typical.

## Sum signal vanishing at the top of the range

The sum of three Gm outputs 120 degrees apart keeps only the third harmonic of each. When the ring runs near its top speed, its transitions fill most of each 60 degree interval, the Gm outputs become nearly sinusoidal and the sum signal shrinks to 10 percent of I0 at the fast corner. Widening the Gm pair to 8 um helped a little. The clamp was lowered to two half units of IREF, so that the top of the range stays where the converter still works at typical. This limits the top frequency at the slow corner, which is recorded as an open row.

## Power-down current through the comparator pair

Pulling YB high in power-down made a path from VDD through the pull-up, backwards through the PMOS comparator pair, whose gates sit at 0 V in power-down, and into the comparator's diode. The power-down current was 53 uA. YB is now pulled low like Y, and the keepers have a switch that opens in power-down, so both inverters can sit high without a fight. The power-down bench now reads 0.065 uA at typical.

## Floor too slow to start the ring

At VCTRL = 0.3 V the floor current alone charged the gates on VBN in about 30 ns, and the ring started after 40 ns. A boost of two half units of IREF now flows into the sum diode for a few ns after PD falls, set by a weak PMOS and a cap_cmim in park_delay. The wake bench measures the first full-swing edge at 3.6 ns after release at VCTRL = 0.3 V.

## Operating point lost with a resistor on IREF

A 10 MOhm resistor in parallel with the bench reference made every operating point fail, with NaN on the IREF node. The testbench now models the reference as the 20 uA source with 1 pF of pin capacitance.

## Slow transients with the co-simulated sequencer

ngspice reduces trtol to 1 when XSPICE devices are present, and the whole macro then ran 2.2 times slower. The configuration sets xtrtol=7, which keeps the default truncation tolerance, and the maximum step is held at 20 ps by every deck, which keeps the frequency within 0.1 percent of a 5 ps run.

## Converter stages without headroom at slow

The first loads of the two PMOS-input stages were 0.15 um by 0.25 um NMOS in triode. At slow and -40 C their resistance rose so far that the first stage's outputs sat at 0.83 V, the second stage had no headroom left and clk_int stopped, at both ends of the range. Loads of 0.5 um by 0.8 um held the outputs near 0.2 V at slow, hot and typical, but their capacitance stopped the converter at the top of the range at typical and fast, and its offset stopped nine of ten mismatch samples at typical. The loads are now 0.3 um by 0.5 um, which keeps slow at -40 C working and leaves slow at 85 C and the mismatch samples as open rows.

## First cut: Gm cells that never limit

This is the cause behind every transistor row that the first cut missed. The output path was probed on the schematic at VCTRL = VDD, nominal devices, no mismatch.

| Corner | Ring | Ring differential amplitude | Output | Sum minus reference on the diodes | a minus b | clk_int |
|---|---|---|---|---|---|---|
| typical | 0.472 GHz | about 180 mV, near-sinusoidal | 1.417 GHz | 20 mV peak to peak | 52 mV peak to peak | clocks |
| slow (ss, 1.08 V, -40 C) | 0.382 GHz | about 170 mV | 1.146 GHz | 21 mV | 51 to 60 mV | clocks |
| fast at -40 C (1.32 V, and at 1.08 V) | 0.626 GHz | about 120 mV | 1.88 GHz expected | 9 mV | 20 mV | stops |

In oscillation the ring never reaches its 250 mV replica swing, and its taps are close to sines. The wide single-stage Gm pairs therefore stayed linear, the fundamentals of the three taps cancelled in the sum, and only a third-harmonic ripple was left for a converter whose offset is about 20 mV sigma. The converter then stopped under mismatch and at the fast corner. The output path was rebuilt with two limiting stages ahead of each steering pair, resistive summing loads and NMOS-input converter stages.

## Ring tails in weak inversion pushed the frequency with VDD

With 8u/0.26u tails the ring tails sat near weak inversion, where drain-induced barrier lowering moves the current by about 6% per 100 mV of drain voltage. Because the tail drains follow VDD, the core alone (with an ideal I_cont) moved by about 50% per volt of VDD at typical. Tails of 4u/1u (ng=4) run in moderate inversion and move 2% per 100 mV, and the core alone now moves about 20% per volt (lab run at tt, 1.14 and 1.26 V, 47 uA).

## Ring gain at ff and 85 C

At ff, 1.32 V and 85 C the smaller swing (about 226 mV from the temperature-flat reference) and the lower gm/Id at 85 C left the delay cell with a DC gain of 1.30 (the ring needs 1.155), and the ring stopped near the top current. Narrower loads (1.4u/0.13u instead of 2u/0.13u) run closer to saturation and raise the gain, which restored a 185 mV amplitude at the top current. Narrower still (1u) ran VBP into its floor at ss and 85 C, where the amplitude then grew past the replica swing and the frequency fell.

## First Gm stage in triode at ss and 85 C

With the first-stage loads at 1.8u/0.26u the first stage swung 600 mV at ss, 1.08 V and 85 C. Its low level then reached the source of its input pair, the pair entered triode and its gate-drain capacitance loaded the ring, so the top frequency there fell to 1.11 GHz at 100 uA. Loads of 2.4u/0.26u keep the swing near 450 mV, and the top there rose to 1.335 GHz at the same current.

## Duty cycle over mismatch set by offsets after the sum

A ten-sample mismatch run of the new core at typical, 1.0 GHz (lab bias, no converter) put the duty of a - b between 44.3 and 57.3%. Switching mismatch off block by block showed three comparable parts: the ring cells (pairs and loads), the Gm cells (7.4 mV input sigma at typical), and the summing loads with current_amp. The last part shifts every output cycle of a sample by the same amount, and its offset, unlike the others, becomes duty directly: 7 mV against a 170 mV decision signal is 1.3 points sigma. Enlarging the ring devices (14u/0.2u pairs, 2.8u/0.26u loads) cut the spread only to 44.5 to 55.1% while costing a quarter more current, and it lowered the top at ss and 85 C to 1.23 GHz. A duty loop, which senses the average of clk_int and corrects a and b with a small current, is added instead. It removes every offset that is common to the three output cycles of a sample, and what is left is the cycle-to-cycle spread from the ring and the Gm cells (3.6 points on average within one sample in the same run).

## Stability bench broken at the wrong node

The first stability bench broke the replica loop between VBP and the OTA output. The Miller capacitor runs from the OTA output to the replica node, so part of the loop went round the break and the phase read at the break was not the loop's. The bench now breaks the loop at the gate of the replica-node follower, where the only path is the wire that the break opens, and reads the loop gain as -v(rep)/v(repf). With the Miller capacitor at 26 um by 26 um the schematic measured 53.1 degrees at the floor and 78.9 degrees at the top at slow (lab runs of the bench); the figures of the first cut's stability row come from the old break and do not stand.

## Duty loop of the wrong sign with the real converter

The duty loop was first checked against a placeholder converter of the opposite sense. With the real converter the first signoff span run at typical and 85 C (extracted core) saw clk_int stop 73 ns after release: the loop drove its filter difference to -1.2 V and held a and b 60 mV apart, more than the decision signal. The error pair's gates are now swapped, so a low average of clk_int pulls a below b and widens the high phase, and its tail is 5 uA, so its largest offset, 15 mV, stays under the decision signal at every corner. A lab wake run at typical then held the filter difference at -20 to -23 mV (duty within 1 point of half) from 100 ns on.

## Clamp reference of 0.7 uA instead of 5 uA

The clamp's PMOS reference was fed by a 2u/4u unit over a 0.15u/4u device in series, meant as 5 uA. An operating point at typical read 0.73 uA in the reference, 4 uA in the clamp and 17 uA in the tail diode. After release the pb node, boosted by 100 uA, relaxed through its diode at that small current for hundreds of ns, and the frequency at VCTRL = VDD fell from 1.29 to 0.59 GHz over 150 ns and was still falling (lab wake run, typical, extracted core). The reference is now two IREF units in parallel (20 uA) into 16 fingers of 1u/1u, which settles pb in a few ns without a boost, and the boost on pb is removed.

## Top current against the loads (three attempts)

The clamp sets the top of the range, and the ring loads (1.4u/0.13u at VBP) set how much current the replica loop can still regulate. Lab wake runs of the whole macro on the extracted core, VCTRL = VDD, figures at 180 ns after release:

| Clamp (I_cont) | slow, -40 C | typical | fast, 85 C |
|---|---|---|---|
| 12 fingers (60 uA) | 1.046 GHz, VBP 0.17 V | 1.133 GHz | 1.314 GHz, a - b 100 mV peak to peak |
| 16 fingers (80 uA) | 1.215 GHz, VBP 0.11 V | 1.362 GHz | 1.576 GHz, a - b 83 mV peak to peak |
| 22 fingers (110 uA) | 1.353 GHz, VBP 0.06 V, swing 410 mV | 1.602 GHz, VBP 0.16 V | clk_int stops at 1.9 GHz, a - b 82 mV |

At 110 uA the replica loop loses regulation at slow (VBP at its floor and the swing 130 mV over its reference) and the converter stops at fast; at 60 uA the slow top is at the 1.0 GHz limit. 80 uA is kept. The schematic top at slow of 1.3 GHz at both temperatures is not reached on the extracted core (1.22 GHz at -40 C, 1.02 GHz at 85 C at 180 ns and still rising); wider loads would lift it but change the drawn delay cell, which is left for a later revision.

## Decision signal under 150 mV at the fast corner

At fast, 85 C and VCTRL = VDD the difference a - b settles at about 80 mV peak to peak (lab wake run, 280 ns, extracted core), under the 150 mV peak of the output-path rules, and the sum minus reference on the combiner loads at 54 mV. The Gm cells' second stage and steering pair do not limit fully at the 1.5 GHz output frequency there, so their outputs are rounded and much of each tap's fundamental is left to cancel; the bcs passives also lower both resistive loads. The converter still clocks there in the lab run. The converter alone (lab bench, ideal sine on a and b, 75 mV a side) clocks at 2.1 GHz at typical and fast, 2.6 GHz at fast and 2.8 GHz at fast -40 C, with duty 50.7 to 54.2%.

## Slow settling of the replica loop and of VBN

With the Miller capacitor sized for the floor, the replica loop's unity-gain frequency is near 1.5 MHz at the floor and a few MHz at the top, and its OTA tail (a copy of I_cont through a 1u/1u device) slews VBP at about 6 mV/ns. At fast the frequency at VCTRL = VDD still drifts by 4% between 80 and 280 ns after release (lab wake run). The wake_settle row at that corner is therefore open.

## Gm input offset over the 3 mV rule

A 30-sample lab run of one Gm cell gave an input offset of 7.4 mV sigma at typical, 5.5 mV at slow and 9.8 mV at fast, over the 3 mV of the output-path rules. The offset comes mostly from the second stage pair and the steering pair, because the first stage's gain is near one at DC. The duty loop removes the part of the offset that is common to the three output cycles of a sample.

## Ring stops after a VCTRL step down

In the duty bench at typical (extracted core, the CI configuration) the search steps VCTRL from VDD to 0.66 V in one go. I_cont then falls within nanoseconds, while the replica loop, with its unity-gain frequency of a few MHz, keeps VBP where it was. The loads are then far too strong for the new current, the swing collapses, the ring's gain falls under what it needs, and clk_int stops for about 40 ns (260 to 300 ns in that run) before the loop catches up. Each later step of the search meets a frequency that is still drifting with the loop's time constant of tens of ns, so the secant search wanders, and it ends at its 0.2 V stop with no period. The duty rows and the supply bench, which use the same search, therefore give no figure. The cause is the replica loop's bandwidth: a loop that follows I_cont within a few ns needs a larger OTA current and a smaller Miller capacitor, and its phase margin must then be proven again at the floor. That change was not made in this revision, and the rows stand in the pending list.

## Operating point lost in six slow mismatch samples

In the start-up row (30 samples at slow, extracted core, the CI configuration) six samples (2, 3, 9, 11, 14, 18) stop before the first time point: dynamic and true gmin stepping and source stepping all fail, the transient operating point ends with 'timestep too small', and every node reads NaN. The r3_cmc model of the long rsil bars (duty_loop's filters, i2cmos's pre-amp loads, the swing reference) warns that its internal voltages pass vmax during gmin stepping. Adding 1 TOhm shunts on every node (rshunt) or raising gmin to 1e-10 did not help on sample 2 (lab runs of that sample's deck, operating point only). Dropping either the MOS or the passive mismatch library let the operating point converge, but that changes the random draws of the other library, so it does not isolate the device. A start from zero volts (uic) with the supplies and IREF ramped in 20 ns under PD, released at 80 ns, skips the operating point; on samples 2 and 3 it ran, but the ring did not start within 85 ns of release (lab runs of both samples), so that start-up deck was not adopted. The cause is still open.

## Function ratio wrong at the floor (cause not found)

In the CI run of commit 0a0c28a the function bench reads CLK_OUT over the ring frequency as 2.9997 to 3.0006 at VCTRL = VDD at every corner, but 0.201 (typical), 2.497 (slow) and 0.226 (fast) at VCTRL = 0.3 V. A ratio far under one means that the ring frequency counted from the crossings of p1 and n1 is several times CLK_OUT's, so either the ring taps cross more than twice a period at the floor or the output path drops most of its cycles there. The waveforms have not been read yet, and no fix was tried; the function rows stand in the pending list.

## Jitter deck lost its delay cell

The jitter deck instantiates a lone delay_cell beside the ring to run .noise on it. Since vco_core is taken from its layout, the macro configuration no longer carries delay_cell as a schematic of its own, and the deck stops with 'unknown subckt' in every run of CI. The stretch row gives no figure; listing delay_cell among the configuration's cells is the fix to try.
