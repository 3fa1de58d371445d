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

With the Miller capacitor sized for the floor, the replica loop's unity-gain frequency is near 1.5 MHz at the floor and a few MHz at the top, and its OTA tail (a copy of I_cont through a 1u/1u device) slews VBP at about 6 mV/ns. At fast the frequency at VCTRL = VDD still drifts by 4% between 80 and 280 ns after release (lab wake run). The wake_settle row at that corner was therefore open. The loop's bandwidth and the vtoi changes of the notes below are the fix.

## Gm input offset over the 3 mV rule

A 30-sample lab run of one Gm cell gave an input offset of 7.4 mV sigma at typical, 5.5 mV at slow and 9.8 mV at fast, over the 3 mV of the output-path rules. The offset comes mostly from the second stage pair and the steering pair, because the first stage's gain is near one at DC. The duty loop removes the part of the offset that is common to the three output cycles of a sample.

## Ring stops after a VCTRL step down

In the duty bench at typical (extracted core, the CI configuration of commit 0a0c28a) the search steps VCTRL from VDD to 0.66 V in one go. I_cont then falls within nanoseconds, while the replica loop, with its unity-gain frequency of a few MHz, keeps VBP where it was. The loads are then far too strong for the new current, the swing collapses, the ring's gain falls under what it needs, and clk_int stops for about 40 ns (260 to 300 ns in that run) before the loop catches up. In lab step runs of the whole macro at typical (VCTRL from VDD to 0.55 VDD at 100 ns) the ring stopped for 110 to 140 ns. The old OTA's tail, a copy of I_cont through a 1u/2u device, sat in triode at the top (its drain at 1.106 V at VDD = 1.2 V in a lab operating point), so the loop's top unity-gain frequency was capped as well. The fix is the loop's bandwidth, in three recorded attempts on the replica OTA (stability bench through signoff sim at each corner, extracted core):

| Attempt | Change | Result |
|---|---|---|
| before | Miller 26u x 26u (about 1 pF), tail 1u/2u, pair 8u/2u, mirror L 4u | unity-gain 1.4 to 4.8 MHz |
| 1 | Miller 13u x 13u, tail 4u, mirror 4u/1u | phase margin at the floor 43 degrees at fast -40 C, under 45 |
| 2 | Miller 10u x 10u in series with a 20 to 30 kOhm nulling resistor, pair 16u/1u | phase margin at least 59.5 degrees at every corner |
| 3, kept | as 2, with the resistor a 1u/22u rhigh (about 30 kOhm), tail 2u/1u in 2 fingers, mirror L 1u | phase margin floor/top 72.4/84.6 typical, 84.7/62.3 slow, 63.0/86.3 fast, 76.1/99.2 slow 85 C, 66.5/84.0 fast -40 C; unity-gain 16 to 34 MHz at the floor and 27 to 120 MHz at the top |

With attempt 3 the ring keeps running through the step and settles at 0.58 GHz about 40 ns after it (lab step run at typical). The stability bench at typical read 72.39 and 84.53 degrees, 22.9 and 55.7 MHz with this loop; after the mirror change of the note "Supply pushing from the replica OTA's gain" it reads 74.3 and 80.5 degrees, 41.6 and 51.1 MHz (signoff sim at typical, this revision).

## Clamp reservoir and a slow PMOS mirror in vtoi

With the faster replica loop the duty search at typical still missed: the signoff sim duty run at typical reported its 1.0 GHz window at 0.8177 GHz, 18.2% off, and the frequency wandered from 0.42 to 1.46 GHz as the search stepped VCTRL (read from that run's record). A lab step run (VCTRL held at 0.95 V, then 0.80 V from 100 ns, typical, extracted core) showed two causes:

- The clamp node of vtoi carried a 30u x 30u cap_cmim (about 1.4 pF), meant to prime the control branch at release. It fed current above the clamp after every step up of VCTRL: at a constant 0.95 V the frequency fell from 1.50 to 1.35 GHz between 60 and 99 ns while the cap discharged, and after a step up from 0.66 to 0.95 V the search saw 1.46 GHz, above the clamped top of 1.27 GHz.
- The PMOS mirror from DSUM to VBN (diode 10u/2u, output 40u/2u, about 1 pF of gate) made a pole of about 7 ns at the mid range: after the step DSUM moved from 0.535 to 0.603 V and the frequency followed from 1.34 to 0.98 GHz over 30 ns.

The cap is gone and the mirror is 5u/1u into 20u/1u in four fingers, the same ratio with a quarter of the gate area. In the same lab step run the frequency is within 1% of its final 1.03 GHz 12 to 15 ns after the step, and at a constant 0.95 V, inside the clamp, it drifts from 1.35 to 1.32 GHz (3%) between 45 and 99 ns, against 10% before. The supply pushing of I_cont alone stays at 13.6 %/V (bias_vtoi at typical, schematic).

## Boost left the floor drifting for 200 ns

At VCTRL = 0.3 V the start-up boost (60 uA into the PMOS diode for a few ns after release) pulled DSUM to 0.44 V. At the floor that mirror carries no current, so DSUM recovered only through the diode's subthreshold current: in the wake bench at typical (signoff sim, this revision, before the fix) the frequency after release started at 1.25 GHz and was still falling at 0.114 GHz 184 ns later, and the wake script gave no figure. A keep-alive of about 1 uA from TAILB (0.4u/8u, with a park switch so that PD draws nothing) now flows through the diode at all times; it adds about 4 uA to the floor. I_cont at VCTRL = 0.3 V is 7.26 uA and at VDD 86.5 uA (bias_vtoi at typical, schematic). In a lab wake run at typical the floor frequency is 0.218 GHz and stays within 2% of it from about 82 ns after release.

## IREF kicked by the tails at release

When PD falls, the parked tail devices of the Gm cells, the converter and the cascodes, all with their gates on IREF, take their gate charge from the IREF diode at once. In a lab wake run at typical IREF jumped from 0.557 to 0.66 V within 1 ns of release and relaxed over about 100 ns through the 20 uA diode, and the swing reference and the clamp followed it: the frequency at VCTRL = VDD drifted from 1.73 to 1.30 GHz by 190 ns. vtoi now makes a second bias, TAILB, from its own diode at 80 uA (eight IREF units through a 1:1 PMOS mirror), and the output path, the vtoi cascodes and the boost take their gates from TAILB; IREF then carries only its diode and the mirrors of vtoi and replica_bias; the core, including its Gm tails, takes TAILB. In the lab wake run with TAILB the frequency at VDD is within 2% of 1.271 GHz about 75 ns after release.

## Floating pair source in the duty loop

In PD the duty loop's pair source (et) was held by nothing once its tail switch opened. In a lab operating point of slow mismatch sample 2 the operating point converged once the duty loop was removed, or once et had a pull-down. A 0.5u/0.13u pull-down with its gate on park now holds et at VSS in PD.

## Operating point lost in slow mismatch samples

In the start-up row (30 samples at slow, extracted core, the CI configuration) six samples (2, 3, 9, 11, 14, 18) stop before the first time point: dynamic and true gmin stepping and source stepping all fail, the transient operating point ends with 'timestep too small', and every node reads NaN. The r3_cmc model of the long rsil bars (duty_loop's filters, i2cmos's pre-amp loads, the swing reference) warns that its internal voltages pass vmax during gmin stepping. Adding 1 TOhm shunts on every node (rshunt) or raising gmin to 1e-10 did not help on sample 2 (lab runs of that sample's deck, operating point only). Dropping either the MOS or the passive mismatch library let the operating point converge, but that changes the random draws of the other library, so it does not isolate the device. A start from zero volts (uic) with the supplies and IREF ramped in 20 ns under PD, released at 80 ns, skips the operating point; on samples 2 and 3 it ran, but the ring did not start within 85 ns of release (lab runs of both samples), so that start-up deck was not adopted. The cause is still open.

In this revision the start-up row at slow (signoff sim, 30 samples, extracted core) first lost 13 samples the same way (2, 3, 6, 7, 8, 12, 13, 16, 17, 18, 23, 24 and 28), with the new replica loop, TAILB and the 10 MOhm on the reference. Lab operating points of those samples' decks (PD high, VCTRL = VDD) showed:

- The reference's 10 MOhm is not the cause: sample 2 fails without it as well.
- The rsil model is not the cause: sample 3 fails with every rsil bar of the schematic blocks replaced by an ideal resistor.
- At typical, 27 nodes sit between the rails in PD (lab operating point of the whole macro): the pair and follower sources of each Gm cell (cs, t1, t2), the combiner's rcs, current_amp's t1 and t2, i2cmos's s1, replica_bias's refl, repl and rtail, vtoi's a and nc, and the first ring tail. Each is a source that follows a gate with no current, held only by leakage. With a 100 MOhm pull on each (lab only), sample 2 converged; samples 3, 6 and 7 did not.
- The operating point exists: sample 3 converges when every node is seeded (.nodeset) with the typical PD operating point scaled to 1.08 V, and samples 2, 3 and 6 converge with only the macro's own parked nets seeded; sample 7 needed IREF, TAILB and the flops' outputs as well. Raising gminsteps and srcsteps to 100 and itl1 to 1000 did not help samples 3, 4 and 6.

So ngspice's gmin and source stepping fail to reach an operating point that the circuit has. A nodeset of the parked nets in the bench fixture was tried on the whole row: 9 of 30 samples still failed (3, 4, 6, 12, 16, 19, 22, 25, 27), a different set, so it was not kept. With the circuit as committed and no nodeset, the row loses samples 4, 12, 16, 19, 20, 25 and 30 (signoff sim at slow, 30 samples). The leakage-held nodes above are still undefined in PD; parking them means park devices inside the Gm cells and the combiner of the drawn core, which this revision did not draw. Both stay in the pending list.

Every bench that runs the whole macro first asked ngspice for its transient operating point once gmin and source stepping had failed (`optran 1 1 1 1n 2u 0`): the sources are applied with PD high and a 2 us transient in 1 ns steps settles the parked circuit, which is the state that the macro reaches on power-up. With ngspice's default for that fallback (100 ns steps over 10 us) sample 4 still ended with 'timestep too small'; with 1 ns steps over 1 or 2 us it converged and settled at 1.190 GHz. In lab runs of the seven samples that the start-up row had lost (4, 12, 16, 19, 20, 25, 30, the previous revision's decks with only that line added), samples 4, 12, 19, 20, 25 and 30 settle at 1.108 to 1.221 GHz. Sample 16 found its operating point by gmin stepping in that run and then lost its clock, as in the note below. The span run at typical and -40 C, which had lost its operating point in CI, gives 0.216 and 1.347 GHz with the fallback (signoff sim span at typical, -40 C). The start-up row at slow then settled in all 30 samples, at 1.105 to 1.240 GHz (signoff sim startup at slow, 30 samples, with the duty-loop and vtoi changes of the next notes). With the duty loop's larger tail, though, the duty run at slow nominal failed: gmin and source stepping failed, the transient operating point converged, and ngspice then repeated the whole sequence until the run stopped with 'Too many iterations without convergence' and no data (signoff sim duty at slow, this revision). In lab runs of that deck to 10 ns, the same fallback repeated its transient operating point without end, while skipping gmin and source stepping (`optran 0 0 0 1n 2u 0`) found the operating point and ran; with the old 5 uA duty-loop tail, gmin stepping alone converged. The benches now skip gmin and source stepping and always take the transient operating point. With that setting the duty run at slow reads 48.6 to 50.3% again, and span, wake and pd at slow and span at fast give their figures (signoff sim, this revision). The 30-sample start-up figures above were made with the earlier setting and were not rerun with this one. The leakage-held nodes listed above are still undefined in PD.

## CLK_OUT drops cycles in some slow mismatch samples

In the start-up run at slow with the circuit as committed (signoff sim, 30 samples, extracted core), 7 samples lose their operating point (previous note), 19 settle at 1.126 to 1.241 GHz, and samples 5, 11, 26 and 27 read 0.765, 0.799, 0.802 and 0.584 GHz. In the run before the OTA mirror change (same samples, 0.773, 0.780 and 0.485 GHz in samples 5, 11 and 26), reading sample 26's record: the ring runs at 1.22 GHz times three throughout, clk_int follows it at 1.23 GHz from 30 to 50 ns after release and then drops to 0.81 to 0.84 GHz; sample 5 drops from 40 ns on. The converter loses crossings once the duty loop has moved its offset, at the top frequency at slow, where the decision signal is smallest. This is the output-path rule on the decision signal (pending list, output_path_rules), seen here as a lost clock in mismatch samples.

Probing sample 16 (lab run with the transient operating point above, previous revision) showed that the decision signal was not the limit. a - b stays at 260 mV peak to peak and the first converter stage's outputs at 165 mV, while clk_int's duty falls from 40 ns on until it stops at 72 ns. The duty loop's filters had run to their ends (lp - ln at -1.07 V): its 5 uA tail gives at most about 15 mV of offset on the 3 kOhm loads, less than the converter's own offset in that sample, and TAILB's settling over the first 80 ns (0.62 to 0.57 V) lowers the converter's current further. With the tail at 20 uA (4u/4u), samples 5, 11, 16, 26 and 27 settle at 1.148, 1.181, 1.187, 1.203 and 1.204 GHz, and lp - ln stays near -0.19 V in sample 16 (lab runs of those decks). The loop's step bench at typical reads 7.36% overshoot, against 20% allowed (signoff sim duty_loop_step, this revision).

## Three output phases with a systematic skew

CLK_OUT's cycles come in turn from the three Gm cells, so a skew between their paths repeats every three cycles. At VCTRL = VDD the cycle frequencies at the end of the wake record group into three phases with means of 1.308, 1.291 and 1.328 GHz at typical (plus or minus 1.4%), 1.172, 1.181 and 1.177 GHz at slow, and at fast every third cycle runs at 1.44 to 1.48 GHz against 1.56 to 1.59 GHz for the other two (wake bench, signoff sim at each corner, this revision). At fast the wake script therefore finds no cycle from which every later one is within 2% of the settled 1.533 GHz, and gives no figure, although the frequency averaged over each ring period is within 2% about 50 ns after release. The skew comes from the drawn core. In lab runs at fast, nominal, VCTRL = VDD (start-up deck, 120 ns, last 40 ns):

| Core | Phase means (GHz) |
|---|---|
| schematic | 1.902, 1.901, 1.901 |
| extracted | 1.470, 1.569, 1.585 |
| extracted, with lab capacitors that bring every Gm tail node td to 50.3 fF | 1.528, 1.532, 1.559 |
| extracted, with 2.27 fF on p6p to balance the crossed link | 1.446, 1.589, 1.584 |

The extraction gives the six Gm tail nodes (td, between the park switch and the shared tail array) 21.5, 26.4, 32.3, 44.1, 50.3 and 30.8 fF of wiring, because each runs a different length to the common-centroid array. Through the park switch that capacitance takes part of the tail's current at twice the output frequency, so each Gm cell's output edge moves by a different amount. Equal td wiring, or matched capacitors on the shorter runs, is the fix; it needs a change of the layout that this revision did not make, and wake_edge and wake_settle at fast stay in the pending list. Note that the crossed link (p6n 16.2 fF against 14.1 fF on the other ring nodes) partly offsets the td skew.

## Ring stops after a VCTRL step at fast

In the duty bench at fast (signoff sim, this revision) every step of the search stops the ring for about 10 ns, after steps down and after steps up: the first step from 1.32 to 0.736 V takes the differential sum signal from 54 mV to 3 mV peak to peak, and the 1.0 GHz search ends with no period at VCTRL = 1.000 V; the 0.5 GHz search ends at its 0.2 V stop. A lab step run at fast (VCTRL from VDD to 0.736 V at 100 ns, extracted core) shows VBN falling to 0.44 V for about 10 ns against 0.572 V settled, DSUM rising to 0.862 V against 0.722 V, and the replica loop driving VBP to 0.636 V against 0.475 V; the ring's differential swing falls from 274 mV to under 10 mV from 108 to 118 ns and is back by 125 ns. The VCTRL device's gate charge kicks the sense diode down when VCTRL falls, which accounts for part of the dip. Attempt 1: a 20 kOhm rhigh in series with the control pair's gates (a pole near 6 ns) took the dip of VBN to 0.481 V, but the ring still stopped from 110 to 117 ns (lab run), so it was not kept. Probing the control stack in the same lab run explains the dip. At VCTRL = VDD the clamp limits the current and holds the clamp node a at 0.55 V, with a2 and m at 0.34 V. When VCTRL falls, the gate charge of the upper control device (24u/1u) pulls a2 and m down to 0.13 V, so the lower device leaves saturation and the sense node ns falls from 0.280 to 0.148 V, far below its final 0.265 V. The stack then recovers only as fast as the clamp's current recharges those nodes, about 25 ns, and VBN and the ring follow it.

| Attempt | Change | Result (lab step run at fast unless noted) |
|---|---|---|
| 1 | 20 kOhm rhigh in series with the control gates | VBN dips to 0.481 V; the ring still stops from 110 to 117 ns; not kept |
| 2 | park switch Mcsw between a and a2 removed | a sits at 0.34 V in clamp and recovers as slowly; ring stops from 106 to 121 ns; not kept |
| 3, kept | upper control device 12u/0.5u in 3 fingers (same W/L, a quarter of the gate area) | ns dips to 0.208 V, VBN to 0.511 V, VBP peaks at 0.538 V against 0.636 V; the ring's swing is under 20 mV from 107 to 113 ns and recovers by 116 ns |

With attempt 3 the duty search at fast gets a period at every step, but its 1.0 GHz window ends at 1.0203 GHz, 2.0% off, so the script refuses it (signoff sim duty at fast, this revision); the duty rows at fast stay in the pending list with that figure. The shorter upper device has a larger gate-source voltage at slow: the lower device's headroom at VCTRL = VDD - 0.1 V falls from -53 to -81 mV and I_cont there from 75.5 to 71.8 uA, against 79.1 uA at VDD (bias_vtoi at slow, this revision), which worsens FC-6.

## Duty search blind under 0.25 GHz

At slow the duty search's first step, from VDD to 0.55 VDD, lands near the floor, where clk_int gives fewer than three cycles in the 12 ns measuring window; the search then stopped with no period, and the failed measure voided the run (duty bench at slow, signoff sim, this revision). The search now runs 12 ns more and takes one cycle in the last 24 ns when three do not fit, which reads down to about 0.08 GHz, and the configuration lists that measure as one that may fail. The supply bench uses the same search and has the same change.

## Supply pushing from the replica OTA's gain

With the mirror of the replica OTA at 2u/1u (attempt 3 of the loop's bandwidth), the supply bench at typical read 30.8 %/V of pushing at 0.998 GHz, over the 30 %/V row. A lab DC sweep of the bias blocks with the core (VCTRL = 0.8 V, VDD 1.14 to 1.26 V, typical) split it: the swing reference held within 0.2 mV, but the replica's drop fell from 257.5 to 253.4 mV, because VBP must follow VDD and the OTA's gain at that point (about 30 dB) leaves a few mV of error; that alone is about 13 %/V of frequency. VBN moved 2.4 mV, the rest. The mirror at 2u/2u cut the replica's drift to 2.9 mV over the same sweep (4u/2u: 3.5 mV; the input pair at 2u length: 5.0 mV). With 2u/2u the phase margin stays at 65 degrees or more at the five stability corners (74.3/80.5 typical, 69.2/69.8 slow, 65.3/82.0 fast, 80.1/103.6 slow 85 C, 66.1/79.6 fast -40 C, floor/top), and the supply bench at typical reads 28.8 %/V at 0.997 GHz, with 2.87 mA. The OTA's DC gain at the top is 18 dB at slow and 12.6 dB at slow 85 C, where VBP sits near 0.15 V and the mirror's output device leaves saturation; an OTA whose output is referred to VDD would remove this error and is the better fix.

## IREF slow after a supply ramp

In lab runs of slow mismatch samples 2, 3, 6 and 7 started from zero volts with VDD, the bench rails and IREF ramped in 40 ns under PD and PD released at 100 ns, every sample ran (no operating point is needed), but the first clk_int edge came 27 to 29 ns after release and the frequency was still rising 90 ns after it. IREF sat at 0.40 to 0.43 V at release against 0.58 V settled: it carries about 10 pF of mirror gates (read from its slope, 1.8 mV/ns at about 20 uA), and when park rose near the end of the ramp TAILB's hold switch shared charge with it. A release that soon after power-up therefore starts slowly; the supply-ramp row (no runt, READY's count) is met, but the wake rows assume settled bias.

## Function ratio wrong at the floor

In the CI run of commit 0a0c28a the function bench reads CLK_OUT over the ring frequency as 2.9997 to 3.0006 at VCTRL = VDD at every corner, but 0.201 (typical), 2.497 (slow) and 0.226 (fast) at VCTRL = 0.3 V. A ratio far under one means that the ring frequency counted from the crossings of p1 and n1 is several times CLK_OUT's, so either the ring taps cross more than twice a period at the floor or the output path drops most of its cycles there. Reading that run's function record at typical and VCTRL = 0.3 V: the ring taps p1 and n1 both sat at 1.167 V, so the ring had stopped, while CLK_OUT still toggled at 0.18 GHz. The ring stopped because the old replica loop slewed VBP at 1.4 uA into 1 pF; the output path, converter and duty loop, then oscillated on its own. With the faster replica loop (Ring stops after a VCTRL step down) the function bench at typical reads 3.0085 at VCTRL = 0.3 V, where clk_int runs at 0.141 GHz (signoff sim function run at typical, this revision, before the vtoi mirror change). Whether the converter and duty loop still clock with the ring stopped has not been tested since; a stopped ring that gives a false clock on CLK_OUT stays in the pending list.

## Jitter deck lost its delay cell

The jitter deck instantiates a lone delay_cell beside the ring to run .noise on it. Once vco_core was taken from its layout, the macro configuration no longer carried delay_cell as a schematic of its own, and the deck stopped with 'unknown subckt' in every run of CI, so the stretch row gave no figure. The configuration's cell list now names delay_cell and gm_cell as well. At typical the estimate reads 2.91 ps (682 uV of integrated cell noise over a ring slope of 0.468 V/ns; signoff sim jitter at typical, this revision), over the 2 ps stretch. It covers the ring only, as its script says: the noise of the Gm cells, current_amp, the converter, the duty loop and the clock gate is left out.

## Wake at the floor held by a floating follower

At typical with VCTRL = 0.3 V the first full-swing edge came 43.1 ns after PD fell (wake bench, signoff sim at typical, commit 8e9223c), over the 20 ns of the wake row, while the same bench read 10.1 ns at VDD. A lab wake run at the floor, probing the replica loop, showed the cause. In the parked operating point the source of the replica-node follower (repl) sat at 3.43 V, because in PD its gate (rep) was pulled to VDD, its sink was switched off and nothing else held it. After release the OTA compared that 3.43 V with the reference side, drove VBP up to 1.47 V and held it between 1.0 and 1.17 V until repl had discharged through its 5 uA half unit, about 35 ns later. The ring's loads were off for that time, so both nodes of cell 1 sat near 0 V. At VDD the OTA's tail, a copy of I_cont, is large enough to cover the same error in a few ns.

The park now pulls rep to VSS instead of VDD, and a second pull-down holds repl at VSS. At release the OTA then sees the replica node low and pulls VBP down from the start. In the lab run VBP reaches 0.97 V 5 ns after release and the ring runs from about 10 ns. The wake bench at typical reads 9.14 ns at the floor and 9.40 ns at VDD to the first edge, and 86.0 and 33.8 ns to settle (signoff sim wake at typical, this revision). VBP undershoots to 0.39 V about 10 ns after release and recovers by 30 ns, which sets the floor's settling time.

## Operating point lost with the co-simulated sequencer

The change above moved which mismatch samples lose their parked operating point. With the committed transient operating point (`optran 0 0 0 1n 2u 0`, reltol 1e-4) slow sample 20 and typical sample 7 failed in a lab check that runs only the operating point of the macro fixture; with the first solver setting of the next note (KLU, reltol 1e-3) slow sample 11 and typical samples 2, 5, 8 and 10 failed. Every failure stops at the first time point of the transient operating point, with every node NaN. Lab runs of typical sample 2 isolated the sequencer's co-simulation: the same deck converges when the d_cosim instance is replaced by an XSPICE inverter, or when its inputs are held by digital constants, and fails with the bridge delays, its irreversible flag or its output level changed. Which sample fails changes with any change of the netlist or the solver, so no setting was found that is robust by construction.

ngspice's option `noopalter`, which solves the analog operating point once before the event-driven one instead of alternating them, removed every typical failure in the same check when the operating point is tried by Newton first (`optran 1 1 1 1n 1u 0`). At slow, Newton and gmin stepping fail and the transient fallback lost one of 30 samples, while the transient operating point alone (`optran 0 0 0 1n 1u 0`) found all 30. The start-up deck, which runs the slow samples, therefore takes the transient operating point alone, and every other macro deck tries Newton first. Both settings found every operating point of this revision's runs. This is a choice among settings that happen to work, not a fix: the leakage-held nodes of the note "Operating point lost in slow mismatch samples" are still undefined in PD, and fc8 stays in the pending list.

## Solver settings and the time of CI

The clean-clone CI of commit 8e9223c used 656 CPU-minutes. Lab runs of the macro at typical, released at VCTRL = VDD, read 1.7 s of CPU time per simulated ns with reltol 1e-4 and the sparse solver. The step was set by the truncation error, not by the 20 ps limit: a 50 ps limit ran no faster and gave the same frequency. The parked operating point cost another 35 to 40 s, two transient operating points of 2 us each, because the XSPICE sequencer makes ngspice solve the operating point twice.

| Setting (lab runs, typical, VCTRL = VDD, 35 to 85 ns after release, six to eight runs sharing eight cores) | CPU per ns | Frequency | clk_int duty |
|---|---|---|---|
| reltol 1e-4, 5 ps limit (reference) | 2.6 s | 1.34939 GHz | 52.88% |
| reltol 1e-4, 20 ps (as committed) | 1.7 s | 1.34914 GHz | 52.87% |
| reltol 1e-4, xtrtol 50, 50 ps | 0.85 s | 1.34764 GHz | 52.61% |
| reltol 1e-3, 10 ps | 1.5 s | 1.34393 GHz | 52.66% |
| reltol 1e-3, 20 ps | 0.77 s | 1.3435 GHz | not read |
| reltol 1e-3, 50 ps | 0.70 s | 1.34149 GHz | 52.15% |
| reltol 1e-3, KLU, 20 ps | 0.76 s | 1.34704 GHz | 52.79% |

KLU at reltol 1e-3 stayed within 0.02% of the reference in frequency at slow and fast too, but lost more operating points (previous note). The macro configuration now runs reltol 1e-3 with the sparse solver and `noopalter`, so the frequency figures resolve to about 0.5% and the duty cycle to about 0.3 point, as each deck says. The drawn core's own configuration keeps reltol 1e-4. The other savings came from the benches:
- The transient operating point runs 1 us instead of 2 us; IREF, the slowest parked node, is within 0.1 mV of its 2 us value.
- The supply bench searches 1.0 GHz on clk_int from 100 ns after release, while the sequencer counts, and reads CLK_OUT once READY is high. The duty bench did the same, with its 0.5 GHz search after READY and read at once, because a 0.5 GHz value found during the count had drifted by the time its window came (attempt 2 below); it now searches after READY on the ring tap (note "Duty search on the ring tap after READY"). A search begun 30 ns after release wandered between 0.44 and 1.3 GHz in sample 1, because the clock had not settled, so the first reading is taken at 100 ns. Each search step is limited to 0.15 V, because near the clamp at fast two readings barely differ and the secant step ran to the 0.2 V stop.
- The windows hold twelve cycles, whole ring periods, at the lowest frequency that each has at any corner, instead of running to fixed ends: the floor of span and function 145 ns after the step instead of 200 ns, the start-up record 78 ns instead of 92 ns (76 ns in the clean-clone CI run of commit 8c79d67, where the start-up script also accepted nine cycles; it needs twelve again, as the windows of the first cut were made to hold at least ten, and the 30 slow samples then read 1.103 to 1.242 GHz in signoff sim at slow), the linearity sweep up to 1.0 GHz instead of 1.1 GHz.
- Every deck saves only the nodes that its script and its control block read.
- The power-down rows at typical no longer run the deck's own phase twice.
- The core bench's limit step is 20 ps instead of 5 ps (ratio 2.9995 at slow, signoff sim core at slow, this revision, as before).

Three attempts were made at the time of CI, and the aims of 30 minutes and 150 CPU-minutes are not reached:

| Attempt | Change | Result |
|---|---|---|
| 1 | KLU at reltol 1e-3, transient operating point of 1 us | half the CPU time per ns and within 0.02% of reltol 1e-4, but one of 30 slow and four of 10 typical samples lost their operating point in a lab check; not kept |
| 2 | both duty searches on clk_int while the sequencer counts, windows read after READY | the 0.5 GHz windows ran 1.5 and 1.9% off their target at typical and in sample 1, because the frequency drifted between the search and its window; not kept |
| 3, kept | sparse solver at reltol 1e-3 with `noopalter`, the 1.0 GHz search in the count and the 0.5 GHz search before its window, the shorter windows above | clean-clone CI of commit 8c79d67: 35.6 minutes on 8 cores, 262 CPU-minutes (656 before); the duty bench alone takes 96 CPU-minutes (README, section CI) |

The supply bench's pushing figure reads the frequency from two short windows, and the three output phases differ by about 1.4% at typical, so the windows now take whole ring periods; with 12 and 13 cycles instead, the typical run read 32.6 %/V (signoff sim supply at typical, this revision).

## Duty over mismatch after the replica park

In the clean-clone CI run of commit 8c79d67 typical samples 5, 6, 7 and 8 read 40.62, 41.21, 41.25 and 41.80%, each in its 0.5 GHz window, where the review's run of commit 8e9223c had read 40.2% in sample 5 and 43.2 to 55.2% in samples 1, 2, 4, 6, 8 and 10. The same deck at reltol 1e-4 reads samples 1 to 6 within 0.05 point of the CI run (signoff sim duty, 6 samples, in a scratch configuration), so the solver setting is not the cause. Each sample's CLK_OUT repeats a steady three-cycle pattern (41.2, 50.5 and 51.6% in sample 6 over the 60 ns before its window), one value for each Gm cell, so the figure is settled. Between the two runs the replica loop's park changed and the 0.5 GHz search now converges in one or two steps from a closer start; which of the two moved samples 6 and 8 was not isolated. The misses come from the Gm cells' offsets, which the duty loop cannot remove because they differ from cycle to cycle (rule 1 of the output path).

## How a planted fault is aimed

A fault reruns the row it names at every corner, so its cost is that row's runs. The shortest way to turn an item from met to failing is the bench with the fewest simulated ns that holds the item:
- a slip in the drawn core or its leaf cells (the crossed link, a Gm or ring device sized wrong): the core's ratio row, three runs of the core bench, about 1 CPU-minute each (core bench at slow, this revision: 46 s), or the layout's LVS, which runs in seconds;
- a slip in the bias or output path: the stopped-ring row, three runs of under a minute each, where it moves the figure, or a block bench of the model once it exists;
- a slip in the sequencer: its logic bench, which runs without corners.
The macro rows that wait for READY cost 5 to 7 CPU-minutes a run (README, section CI), so no fault is aimed at them.

## Jitter search lost at slow and fast

The jitter deck released the ring at VCTRL = 0.75 V and searched a third of 1.0 GHz on the ring tap from there. At slow the ring ran under 0.17 GHz at that level, its first reading found no period and the secant divided by zero ('argument out of range for divide'); at fast the first step from VDD landed where the curve is flat near the clamp, and the secant ran to -0.61 V (signoff sim jitter at slow and fast, this revision, before the fix). The deck now releases the ring at VDD, reads one period in 24 ns where two do not fit in 12 ns, and limits each step to 0.15 V, as the duty search does. It gives 2.88, 2.27 and 4.37 ps at typical, slow and fast (clean-clone CI run of commit 8c79d67), all over the 2 ps stretch row.

## Model ring from the schematic cells

The first model bench took its ring points from a ring of six schematic delay cells, each loaded by a schematic Gm cell and by the wiring of its net summed from the core's extraction as a capacitance to ground. At typical that ring ran 1.7% slower than the macro at VDD and 7% faster at 0.3 V (lab runs, this revision), so the model missed the macro by up to 5.6% at 0.66 V. The extraction couples each ring net to its complement by 4.3 fF, which the differential swing doubles, and by about 5 fF to the outputs of the Gm pre-stages, which swing against it; a lumped capacitance to ground leaves both out. The ring points now come from the drawn core itself, extracted, with VBN, VBP and TAILB held by sources at the vtoi's and the replica's DC levels and the core released from its park at 1 ns. It settles within one ring period, and at VDD it runs at 1.3092 GHz at typical, where the whole macro settles at 1.3092 GHz 200 ns after its release. The schematic cell still gives the node capacitance C_node and the noise, so a slip in the cell moves the model's C_node and kappa (planted fault "delay cell load", C_node 50.5 to 52.8 fF and kappa 0.497 to 0.476 at typical, signoff sim model in a patched copy), while LVS catches it in the core's sign-off.

## Stage delay law of the model

Three delay laws were fitted to the five ring points at typical (lab fits, this revision):
- t_d = kappa V_sw C_node / I_cont + t_0 left errors of -2.7 to +5.1%, because the frequency grows only as I_cont to the power 0.75.
- With the ring's own amplitude in place of V_sw, and the amplitude fitted in ln I_cont, the errors fell to +-1%.
- Kept: t_d = C_node (kappa V_sw / I_cont + 1 / (G sqrt(I_cont))), a large-signal part and a small-signal part set by the pair's transconductance. It meets the ring points within +-0.7% with two fitted constants.

The vtoi's square law with mobility reduction missed the DC transfer by up to 1% at the clamp's knee. With a free exponent (2.2 at typical) it fits within 0.13% from 0.3 V to VDD at every corner.

## Bias settling after a VCTRL step

The model bench compares the model with the whole macro across the control range, so each of its points must be settled. After a step down from VDD the macro's frequency at 0.3 V was still falling 120 ns later at typical (0.2304 GHz, against 0.2221 GHz on the drawn ring at the same DC bias), and released from the park at 0.3 V it was still rising 300 ns later (0.2202 GHz). The slow node is the vtoi's sense node (ns), which its sub-microampere control current charges with a time constant of about 40 ns at typical, and longer at slow. At VDD, released from a long park (the transient operating point), the macro starts at 1.373 GHz 40 ns after release and settles at 1.309 GHz, within 2% from about 65 ns and within 0.3% from 150 ns, through TAILB and the replica loop's compensation node. For a PLL this slow pole of the VCO's control path, near 4 MHz at the floor, adds phase lag inside a loop bandwidth of a few MHz, and the wake bench's second release, which follows a park of about 60 ns, settles faster than a release from a long park would. Both were taken up later ("Settling at the floor after a long park").

The sweep therefore holds VDD for 100 ns, the next two points for 40 and 80 ns, 0.2 of the range for 100 ns and 0.3 V for 200 ns, and reads each over the end of its hold (12 to 24 ns). With shorter holds the typical and slow runs missed the model by up to 4.3% at the points near the floor, all from the unsettled macro. The deck limits its step to 50 ps, which reads the frequencies within 0.3% of a 20 ps limit in two thirds of the time (lab runs at typical, 188 s against 270 s).

## Model against the macro at fast

At fast the model meets the ring of the whole macro within 1.73%, but clk_int does not follow the ring: released at VDD it drops cycles (0.78 GHz over three cycles at the end of the hold, 0.90 GHz in the window), and after the step to 0.708 V it runs at 0.26 to 0.92 GHz while the ring gives 1.28 GHz (signoff sim model at fast, this revision). These are the converter's sub-rate states after a VCTRL step at fast (design review DC-7) and the decision signal under 150 mV there (rule 2 of the output path). model_agreement reads 82.1% at fast and stays in `signoff/pending`; the fix belongs to the output path, not to the model.

## Planted faults

Each fault is a patch that sign-off applies to a copy of the project, and each is aimed at the shortest check that turns its item:

| Fault | Slip | Caught by | Figure with the fault (run in a patched copy) |
|---|---|---|---|
| uncrossed link | the link from cell 6 into cell 1 drawn straight | LVS of the core | the ring nets do not match |
| delay cell load | the delay cell's loads at 2.8u, the replica's two-finger width, in the schematic only | LVS of the core | 12 load devices at 2.8u against 1.4u in the layout; the model's C_node 52.8 fF and kappa 0.476 against 50.5 fF and 0.497 |
| replica Miller capacitor | the replica OTA's Miller capacitor 1u by 10u instead of 10u by 10u | replica_stability | 6.4, 8.9 and 13.8 degrees at the floor at typical, slow and fast |
| READY early | READY decoded as count >= 31 | sequencer_bench | 259 failed checks, READY on clk_div8 edge 33 |

The sequencer fault reruns a bench of under a second, the Miller capacitor three AC runs, and the two LVS faults a netlist comparison each.

## Sequencer through the stock flow

The sequencer (eight flops) goes through the kit's ORFS platform with both Liberty corners, clk_div8 at 5.0 ns and a 5% derate on cells and nets. With a core sized by utilisation the stock power grid stopped with PDN-0185, because its straps need a core about 54 um wide, so the floorplan is fixed at 96 um by 96 um. The platform's fill list holds decap cells, whose Metal1 reaches inside the cell after routing, so the fill uses the plain fill cells. The KLayout deck's density and coverage rules, which apply to a whole chip, are left out of the violation count; every other rule reads 0. The flow extracts one set of parasitics, so both corners use the same SPEF.

## Supply pushing in the model

The first model took the pushing from the vtoi's and the replica's DC transfers at 5% more supply, with the ring's delay law held, and read 13.4%/V at typical against the supply bench's 30.3%/V. The supply bench's figure is settled: with 300 ns instead of 40 ns between the VDD step and its window, the typical run reads 30.27%/V (signoff sim supply in a scratch configuration, this revision). The drawn ring at the 70% point, biased at the DC levels of the raised supply, runs 30.1%/V faster (lab run at typical), although the vtoi's I_cont rises only 0.95% and the replica's swing falls 0.2%. The replica OTA lets VBP rise by 54.8 mV for 60 mV of VDD, so the ring's loads get 5.2 mV more gate drive. The replica holds its own DC swing, but the ring's delay follows its loads' resistance through the whole swing. A run of the ring with VBN held at its nominal level gave 35%/V (model bench at typical, before this change), more than with the whole raised bias; why was not isolated, and VBN also biases the Gm pre-stages in the core. The model therefore takes s_ring from the ring's run at the raised supply with the whole raised bias, less the part that the vtoi's larger current explains, and applies it at every VCTRL.

## Output path against its rules

Three block benches with no row now measure the output path against rules 1, 3 and 4 (signoff sim at typical, and gm_step also at fast, this revision):
- gm_step runs the extracted core with its bias blocks at VCTRL = VDD and reads each active Gm cell's step in the sum. The cells steer 45.7 to 46.7% of I0 at typical and 18.1 to 18.7% at fast, where the ring's smallest differential amplitude at a tap is 218 and 140 mV. The sum node's own pole (1.87 GHz) would cut a full step to about 77% at 1.56 GHz, so the cells do not limit at the top (rule 1). I0 is 158 uA at typical, not the 125 uA of the first sizing.
- path_poles drives the real combiner, current_amp and i2cmos from three Gm cells. The small-signal poles of a and b (1.99 GHz) and of the converter's first shunt-feedback stage (1.85 GHz) sit under the 3.1 GHz of rule 3. The stages after it switch, and their 20 to 80% rise times (46 to 172 ps) stay under a third of a 1.53 GHz period.
- path_offset sweeps one Gm cell's input through the converter's switching point with the duty loop parked. Over 30 typical samples the copies, loads and current_amp give 8.4 mV sigma at a - b (25 mV 3-sigma, under a third of 150 mV), but the whole path to clk_int gives 23.5 mV sigma, because the converter's first stage has a gain of only 0.32 and its later stages' offsets reach a - b three times larger.
These figures point at the duty misses over mismatch (the converter's offset) and at the sub-rate states at fast (Gm cells that do not limit, a decision signal under 150 mV), which the output path's redesign must close.

## Gm cells drawn as one tile

The first drawn core ran each Gm tail node (td) from the cell's park switch to the shared common-centroid tail array, so the six nodes carried 21.5 to 50.3 fF of wiring and every third output cycle ran slow (see "Three output phases with a systematic skew"). Every Gm cell is now drawn as the same tile. A row beyond the tile's VSS rail holds the cell's two tail half units on either side of one of the combiner's three 1.5 I0 half units, between dummies, so td stays inside the tile. The combiner units sit in the three active tiles, between the units whose current they copy, so the reference keeps a common centroid with the active tails. In the dummy tiles the middle device is a shorted dummy. Sum and dump cross all six tiles on metal 5, 4 um apart, because they swing in antiphase and coupling between them counts twice (side by side they had 43 fF between them). The netlist did not change for the tile, and the core grows from 8373 to 10545 um2 with the Gm sizes of "Gm cells with gain".

| Extracted wiring (signoff extract) | First drawn core | Tiled core |
|---|---|---|
| td of xg1 to xg6 (fF) | 21.5, 26.4, 32.3, 44.1, 50.3, 30.8 | 6.6 each |
| sum and dump (fF) | 32.4 and 32.3, 3.3 between them | 29.4 and 30.4, 5.8 between them |
| each ring net (fF) | 13.9 to 16.2 | 13.9 to 16.2 |
| whole core (fF) | 904 | 842 |

The other nodes inside the Gm cells (t1, t2, xn, xp, yn, yp, cs) match across the six tiles within 0.06 fF. The device part of td is 30.0 fF in an active tile and 24.1 fF in a dummy at typical, because only the active tiles carry I0.

Each ring net's capacitance was split at the ring's balance point with VCTRL = VDD, in a lab operating point of the extracted core (first Gm sizes) with its bias blocks. The device part is the sum of PSP's operating-point capacitances at every terminal on the net (cgg with both overlaps at a gate, cdd or css with overlap and junction at a drain or source), the wiring part is the extraction's capacitance on the net, coupling included, and the Gm pair's source counts as AC ground:

| Corner | Ring devices (fF) | Gm inputs, 12u/0.5u (fF) | Wiring (fF) | Total (fF) |
|---|---|---|---|---|
| typical | 20.9 | 40.0 | 13.9 to 16.2 | 74.8 to 77.0 |
| slow | 21.3 | 39.4 | 13.9 to 16.2 | 74.6 to 76.9 |
| fast | 20.8 | 41.5 | 13.9 to 16.2 | 76.1 to 78.4 |

The Gm inputs were more than half of every ring net (design review DC-5), which "Gm cells with gain" takes up.

The phases bench reads the mean frequency of clk_int cycles 3k, 3k+1 and 3k+2 from 80 to 120 ns after PD falls at VCTRL = VDD (signoff sim phases, nominal, first Gm sizes):

| Corner | First drawn core (GHz) | Spread | Tiled core (GHz) | Spread |
|---|---|---|---|---|
| typical | 1.3249, 1.3204, 1.2953 | 2.27% | 1.3176, 1.3137, 1.3090 | 0.66% |
| slow | 1.1836, 1.1834, 1.1669 | 1.42% | 1.1816, 1.1792, 1.1731 | 0.72% |
| fast | 1.4701, 1.5369, 1.6131 | 9.28% | 1.5262, 1.5423, 1.5451 | 1.23% |

With reltol 1e-4 the tiled core reads 1.24% at fast, so the rest of the spread is not the solver's. The first core's phases read differently here than in the lab table of "Three output phases with a systematic skew" (1.470, 1.569 and 1.585 GHz), because that lab run read a different window of the start-up deck.

## Converter and duty loop as one oscillator

With the ring's tails held off, the converter alone gave no edge in 90 ns, but with the duty loop connected it toggled at 0.289 GHz on an input of 72 mV peak to peak (lab runs of the analog chain at fast, extracted core, no divider or sequencer). The loop's filter (10 kOhm and 0.9 pF, a 9 ns time constant) passed about a twentieth of clk_int at 0.3 GHz back into a and b, and through the converter's gain the two made an oscillator near 0.3 GHz. It ran whenever the decision signal was weak, and it locked to a fifth of a 1.53 GHz input: after VCTRL stepped to 0.6 VDD and back at fast, the ring ran at 0.512 GHz and clk_int at 0.3076 GHz, with a - b at 134 mV peak to peak (same lab deck). The stopped-ring row (design review DC-4) and the sub-rate states after a step (DC-7) are the same fault.

| Attempt | Change | Result (lab runs at fast) |
|---|---|---|
| 1 | filter resistors rhigh, 200 kOhm | the sub-rate state after the steps is gone (clk_int within 0.1% of three times the ring after the step back to VDD), but with the ring stopped the loop parks the converter at its threshold, where it toggles at 0.224 GHz on 11 mV |
| 2 | a hysteresis pair driven by the loop's buffered clk_int phases, 10 uA, with the loop's tail at 5 uA | the first try had the pair's polarity reversed and made a 0.68 GHz oscillator of its own; corrected, no edge with the ring stopped, but after the steps at fast the loop's offset and the hysteresis together exceeded the decision signal and the converter stuck for tens of ns |
| 3, kept | hysteresis 5 uA (about 15 mV at a - b), loop tail 3 uA (about 9 mV, inside the hysteresis), current amplifier tails 50 to 70 uA for more decision signal | no edge in 200 ns with the ring stopped at fast and typical; after the steps clk_int follows the ring within 0.4% from 60 ns after each step |

The loop's three inverters now drive only the rhigh filters and the hysteresis pair, so they shrink from 6u/2u to 1.5u/0.5u, which saves about 80 uA at 1.0 GHz. With the kept circuit the stopped-ring bench reads no clk_int edge in 1 us at fast (signoff sim stopped_ring at fast, this revision).

## Gm cells with gain

The Gm pre-stages had loads of the ring's kind at the ring's current, so each stage's gain was near one and the steering pair switched only 18% of I0 at fast. A stage of that kind has the bandwidth of a ring stage, so the gain must come from a lighter load on the first stage and from more current in the second, whose load does not touch the ring. Lab runs of the analog chain, with the extracted core's devices resized in its netlist (VCTRL = VDD, 45 to 68 ns after release, before the bias has settled):

| Variant | Top at fast | a - b at fast, peak to peak | Top at slow, 85 C |
|---|---|---|---|
| first drawn core | 1.59 GHz | 96 mV | 0.97 GHz |
| first-stage loads halved | 1.45 GHz | 216 mV | not run |
| second-stage loads halved | 1.62 GHz | 124 mV | not run |
| inputs 6u/0.5u, first-stage loads halved | 2.02 GHz | 60 mV | 1.11 GHz |
| inputs 8u/0.5u, first-stage loads halved, second-stage pair 4u/0.4u, second-stage tail 1.5 times | 1.73 GHz | 190 mV | 1.02 GHz |

Halving the second stage's load narrowed its bandwidth and lost signal. Halving the first stage's load doubled the Miller load of the Gm inputs on the ring and slowed it, so the inputs shrink to 8u/0.5u (4 um2) and the second-stage pair to 4u/0.4u, which also halves the first stage's load capacitance. The second-stage tail could not grow in fingers inside the tile, so it is a 2u/0.5u device in place of 2u/1u. Against the 4u/1u tail diode it carries 1.3, 1.5 and 1.6 times half of I_cont at ss, tt and ff (DC operating points at 0.6 V of gate drive), so the stage gets most current where the top is highest.

Drawn with the last line's sizes, the ring stalled for about 50 ns after the step from 0.6 VDD to 0.3 V at fast (step_ratio at fast: no ring period from 172 to 220 ns), against about 30 ns for the first core in the same lab step run. At the step VBN falls with the vtoi's sense node while the replica loop raises VBP, and until VBP has risen the loads are too strong for the ring's gain; the first stage's larger Miller loss (gain with phase lag at the ring frequency) made that margin smaller. The first-stage loads are therefore 1.6u, two thirds of the first width, and the replica OTA's floor is 2.5 uA in place of 0.7 uA. In the same lab step run the ring is back 30 ns after the step with 1.6u loads, against 50 ns with 1.2u. A 10 uA floor brought the ring back 10 ns sooner still, but left the replica loop 21.7 degrees of phase margin at slow with VCTRL = 0 (stability bench at slow, this revision), so it was not kept; with 2.5 uA the margins at the floor are 67.8, 53.9 and 62.3 degrees at typical, slow and fast.

With these sizes the decision signal a - b over the last 40 ns of the crossing probe at VCTRL = VDD is 366, 350 and 184 mV peak to peak at typical, slow and fast, and the top frequency of clk_int is 1.436, 1.249 and 1.766 GHz there (doc/crossings.md). The smaller Gm inputs unload the ring, so the top rises at every corner: at slow and 85 C CLK_OUT reaches 1.124 GHz (signoff sim span, this revision), against 1.064 GHz for the first core. The macro draws 2.625 mA at 1.0 GHz at typical (signoff sim supply), against 2.887 mA, because the faster ring needs less I_cont for 1.0 GHz. Rule 2 is met at typical and slow but not at fast (92 mV peak at 1.77 GHz), and the pushing at 1.0 GHz rose from 30.3 to 37.6 %/V (same supply run).

## Start-up boost after a short PD pulse

A PD pulse of 1 ns while running does not park the analog blocks, because the park waits for PD's delayed copy. But the start-up boost, which lifts VBN for a few ns after PD falls, was armed by PD itself, so it fired after the short pulse as well: VBN rose to 0.93 V, the replica loop drove VBP to 0.09 V, and when the boost ended the loads were far too strong for the current, so the ring stopped from 46 to about 70 ns (lab run of the analog chain at fast, pulse at 32 ns). The boost's timing capacitor is now reset by the park instead of PD, so only a release from a real park boosts. After the same pulse the ring keeps running and clk_int stays within 0.1% of three times the ring (same lab run), and the step_ratio bench's PD-pulse window reads 2.9988 at fast.

## Duty search on the ring tap after READY

The duty bench searched 1.0 GHz on clk_int while the sequencer counted and read CLK_OUT after READY. Its 1.0 GHz window at fast landed at 0.9835 GHz, 1.7% off, and the script refused it (signoff sim duty at fast, on this revision's circuit with the search before this change); in earlier revisions the converter's sub-rate states after a step misled the search (design review DC-7). The bench now holds VCTRL at VDD until READY and reads a CLK_OUT window there before any step, for the phase spread at VDD. The searches then read the differential ring tap p1 - n1, whose frequency times three is the output's whatever the converter does. Each step settles 26 ns (1.0 GHz) or 24 ns (0.5 GHz, 40 ns for its first step) and reads one ring period. A search keeps the bracket that its readings give, takes a secant step with the gain held within half and twice its nominal value, bisects where the secant leaves the bracket, and stops within 0.5%, or after five steps at 1.0 GHz and four at 0.5 GHz; the script still refuses a CLK_OUT window more than 1% off its target, so a search that misses fails the run.

In signoff sim duty on this revision, with the 1.0 GHz search starting from 0.78 V, the searches took two and two steps at typical (windows at 0.9973 and 0.5004 GHz), four and four at slow and four and four at fast (0.9970 and 0.4991 GHz), where the duty cycle reads 48.96 to 49.77% and the fast corner gives a figure for the first time. Over the ten typical samples every search that ran landed within 1% of its target; what the samples show is in the next note.

Those three nominal runs put the VCTRL of 1.0 GHz at 0.776, 0.932 and 0.577 V and that of 0.5 GHz at 0.594, 0.783 and 0.362 V, with the output at 1.435, 1.249 and 1.766 GHz at VDD. Both lie within 2 mV of straight lines in the inverse of the top frequency, so each search now starts on its line, from the ring period read in the window at VDD, and the 0.5 GHz start is moved by the error of the 1.0 GHz start. The same runs then took one and two steps at typical, one and two at slow and one and four at fast, and ended 33, 73 and 99 ns of simulated time sooner (371, 402 and 425 s against 448 and 464 s at slow and fast).

## Output edges over mismatch

The duty bench of this revision over the ten typical samples (signoff sim duty at typical with 10 samples, extracted core) gives figures in six samples only. The duty cycle runs from 37.98% (sample 9, 0.5 GHz window) to 59.48% (sample 3, 1.0 GHz window), and samples 3, 9 and 10 miss the 42 to 58% of the rows. Samples 1, 2, 7 and 8 give no figure, because their CLK_OUT window at VDD, which the bench now reads first, holds fewer than nine full-swing cycles: sample 1 gives pulses that peak at 0.83 to 0.98 V in every third cycle, under the 90% level, and in samples 2, 7 and 8 READY comes 60 to 230 ns late and CLK_OUT runs at 0.5 to 1.0 GHz, so clk_int drops cycles at VCTRL = VDD. The phase spread over the samples that gave one runs from 5.1% to 21.8%, against 0.33% in the nominal run.

Reading sample 1 at VDD node by node (lab copy of its run, the ring taps and the Gm nodes saved) shows where the edges move. The ring runs at 0.49 GHz. The crossings of the three taps that feed the Gm cells come 323 to 426 ps apart against 372 ps on average, and the tap p1 - n1 has half periods of 1015 and 1214 ps, so the ring itself is 10 points off 50% at that tap. The Gm cells' first two stages add 392 to 436 ps of delay, each edge of their own, and from the second-stage output to the a = b crossing another 172 to 234 ps, up and down steps of one cell differing by 62 ps; sum - ref swings from -155 to +131 mV, so the reference sits 12 mV off the middle of the step. The a = b crossings then come 280 to 476 ps apart, and the converter cannot finish a pulse between the closest two. Every part of the path has edges of 200 ps or more, so a few millivolts of offset anywhere in it move an edge by tens of picoseconds.

A sample's mean is also off: sample 9 reads 38.0 to 45.1% at 0.5 GHz, so the duty loop does not bring the average back to 50%. The whole path from a - b to clk_int gave 70 mV of 3-sigma offset, because the converter's first stage has a gain of 0.32 (path_offset, previous revision), while the loop's range is about 9 mV, held inside the converter's hysteresis so that it cannot make the converter toggle on a static input (see "Converter and duty loop as one oscillator").

| Attempt | Change (lab copies of the samples' runs, extracted core resized in its netlist) | Result, duty cycle over the 1.0 and 0.5 GHz windows |
|---|---|---|
| 1 | Gm first- and second-stage loads at twice their width and length (3.2u/0.52u and 2u/0.52u) | sample 3: 48.16 to 61.20%, sample 9: 34.65 to 44.66%, sample 1: no figure (VDD window); nominal top 1.481 GHz against 1.435; no better |
| 2 | ring loads at twice their width and length (2.8u/0.26u) | the ring gives no clk_int cycle in the 0.5 GHz window in the nominal run and in samples 3 and 9, sample 1 still no figure; not kept |
| 3 | duty loop tail and hysteresis pair at twice their current (6 and 10 uA) | sample 3: 47.04 to 59.34%, sample 9: 38.87 to 47.49%, sample 10: 41.05 to 50.99%, nominal 48.40 to 50.15%; about one point better, still out |

None of the three reaches 42 to 58% in every sample, and none is kept; duty_mismatch_min and duty_mismatch_max stay in the pending list with their figures. The levers left are in the architecture: edges several times faster through the Gm cells and the converter, or a converter whose first stage has gain, so that its offset no longer needs a loop range wider than its hysteresis; each needs the core redrawn. Enlarging the ring's pairs and loads together was tried on the schematic core of the first cut and cut the spread only to 44.5 to 55.1% while lowering the top at slow and 85 C to 1.23 GHz (see "Duty cycle over mismatch set by offsets after the sum").

## Output cycles lost in slow start-up samples

The start-up row at slow (signoff sim startup at slow, 30 samples, this revision, with Newton tried first as in the next note) finds every operating point. 24 samples settle at 1.145 to 1.331 GHz, but samples 1, 7 and 13 read 0.811, 0.864 and 0.790 GHz, two thirds of three times their ring frequency, and samples 8, 23 and 25 give only six clk_int cycles in the window, so the row misses. The output path, redrawn for the fast corner in this revision, had not been run over these samples since the clean-clone CI of commit 4465528, where all 30 settled.

Lab copies of samples 1 and 8 were read node by node (40 ps step limit, which reads the failing samples as the row does):
- In sample 1 the ring runs at 0.405 GHz and its Gm taps cross 369 to 461 ps apart against 411 ps. a - b has low phases of 318, 391 and 379 ps, and its shortest lobe reaches only -110 mV. The converter's pre-amplifier follows a - b within 3 ps.
- The converter's single-ended y path (the fold, the y1 stage and y2) shortens each low phase to 183, 312 and 299 ps at y2, and the latch drops the shortest. clk_int follows only that path.
- In sample 8 the ring is even (taps 379 to 418 ps apart) and a - b's low phases are 353 to 379 ps, yet y2's are 144 to 259 ps. The shortest shrinks from 210 to 144 ps while TAILB settles from 0.589 to 0.576 V.
- From a - b to y2 a low phase loses 14 to 71 ps in passing samples and in the nominal run, and 103 to 201 ps in the six failing ones, where y's dips stop at 0.43 to 0.50 V instead of 0.29 to 0.35 V. The y path has an offset of its own, and y1's slow rise on 20 uA turns it into lost pulse width.
- The duty loop does nothing in the window. Its filters start at 0 V in PD and are still rising at 80 ns, and its error pair's tail sits in triode. At the end of its range it would move a - b by 9 mV, about 14 ps of low phase.

| Attempt | Change in i2cmos or duty_loop (lab copies of the samples' runs, 40 ps step) | Result |
|---|---|---|
| 1 | duty loop tail and hysteresis pair at twice their current | sample 1 still 0.810 GHz |
| 2 | fold cascodes, their bias diodes and the fold mirrors at twice their width and length | samples 8 and 1 at 0.836 and 0.810 GHz |
| 3 | pre-amplifier pair at twice its width | samples 8 and 1 at 0.835 and 0.810 GHz |
| 4 | latch devices at twice their length | sample 1 at 0.810 GHz, samples 8 and 23 six cycles |
| 5 | y1 and y1b loads at twice their width (40 uA each) | samples 1, 7, 8, 25, 3 and 30 at 1.185 to 1.296 GHz, but sample 23 at 0.844 GHz and clk_int's duty 2.5 points higher at typical and fast |
| 6 | y1's load alone at twice its width | all six failing samples at 1.185 to 1.296 GHz and samples 3, 5 and 30 unchanged, but clk_int's duty rises by 5 to 10 points at every corner (54.0 to 64.5% at fast), far past the duty loop's range |
| 7 | the duty loop's two sense gates that drive the filters made NAND gates on PARKB (series NMOS at 1u), so both filters start at VDD and the error pair conducts from release | samples 1, 7, 8, 13 and 23 at 0.811, 0.864, 0.836, 0.790 and 0.845 GHz, sample 25 nine cycles, samples 3 and 30 unchanged |

None is kept. Attempts 2 to 4 show that more area or gain ahead of y1 does not help, attempts 5 and 6 trade the lost cycles for a systematic skew, and attempt 7 lets the loop act from release without bringing the cycles back. The fix needs a converter whose output is decided by both of its paths, or a y1 stage with matched rising and falling edges, and either changes the topology of i2cmos. mismatch_startup stays in the pending list with these figures.

## Solver threads, step limit and READY in the benches

ngspice evaluates the OSDI device models on two OpenMP threads unless `num_threads` says otherwise, whatever OMP_NUM_THREADS holds, so every run of the earlier CI used two threads. A lab run of slow start-up sample 2 took 114 s of CPU time on two threads and 86.7 s on one, with the same frequency. Both configurations now set `num_threads=1`.

In that run every time point sits on the 20 ps step limit (4012 points in 80 ns), so the limit and not the truncation error sets the step at reltol 1e-3. With a 40 ps limit the run took 56.6 s and read 1.1956 GHz against 1.1973 GHz. The parked operating point takes 10 to 13 s of CPU time (lab runs of slow samples 2, 5 and 17 to 2.5 ns). The start-up, span, function, power-down, linearity and supply-ramp benches now limit the step to 40 ps. At typical their figures are 1.436 to 1.450 GHz and 0.237 to 0.275 GHz for the span, a ratio of 2.999 to 3.001, and last pulses of 99.8 to 100.8% with no runt (signoff sim span, function and pd at typical, this revision).

The duty, wake, step and supply benches keep 20 ps. At 40 ps the wake bench read 167.6 ns of settling at fast and VDD (clean-clone CI run of commit fad37bd) against 39.3 ns at 20 ps (signoff sim wake at fast), because single periods at 1.77 GHz scatter by about the 2% tolerance. At 40 ps the duty bench's phase spread at VDD resolved only to 0.44% in its 10 ns window (signoff sim duty at typical, with its ten samples), and with windows of 22 and 26 ns it read 0.87% against 0.33% at 20 ps (signoff sim duty at typical, nominal), because the fixed step grid aliases with the three output phases.

A stand-in for the sequencer that raised READY 100 ns after release, instead of after the count of 272 clk_int cycles (about 190 ns at VDD), was tried in the duty, span and function benches and taken out again. In lab copies of the duty bench at typical (20 ps) it read 48.42 to 50.20% and a phase spread of 0.36% nominal, against 48.25 to 50.13% and 0.33% with the sequencer, and samples 3, 10 and 5 within 0.3 point of their earlier figures, in 314 s of CPU time against 367 s. In the clean-clone CI run of commit fad37bd, though, the fast search needed all five steps and ended 0.95% off 1.0 GHz, its readings falling from 1.007 to 0.984 GHz between the first two, every typical sample needed three steps, and sample 1, which gives no figure with the sequencer, read 31.1 to 51.4%. The stand-in saved little and changed what the windows saw, so the benches keep the co-simulated sequencer.

With one thread per run and the 40 ps step in six benches (attempt 4 on the time of CI, kept), and the stand-in taken out again (attempt 5), the clean-clone CI run of commit c496064 took 36.1 minutes on 8 cores and 255 CPU-minutes, against 41.0 minutes and 291 CPU-minutes at commit 4465528. The aims of 30 minutes and 150 CPU-minutes are still missed. The duty bench alone takes 83 CPU-minutes, and about half of each of its runs waits for READY at a 20 ps step.

The start-up deck now tries Newton first, as the other macro decks do. With the transient operating point alone (`optran 0 0 0`) it lost samples 2, 6, 10, 12 and 16 of this revision with 'timestep too small', and with Newton first it found all 30 (signoff sim startup at slow, 30 samples). This is again a choice among settings that happen to work (fc8).

## Duty loop step bench after the loop's redesign

The duty loop of this revision has 200 kOhm filters and a 3 uA range (about 9 mV at a - b), but its step bench still applied a 12 mV step 150 ns after the start. In the clean-clone CI run of commit fad37bd the filters had not settled by then: lp - ln fell from 1.19 to 0.28 V over the first 150 ns while clk_int's duty sat at 45.4%, and after the step the duty drifted from 50.6 to 52.3% as the loop came into its range. The script read that drift as 30.18% of overshoot, over the 20% of the row. The bench now steps 1 uA (3 mV, a third of the range) at 900 ns and runs 1.5 us with a 10 ps step limit. It reads 49.80% before the step, a kick of 1.25 points, 50.43% at the end, no overshoot, 100.6 ns to settle and a loop gain of 1.02 (signoff sim duty_loop_step at typical). The loop's filters start far from their working level after every release, which also leaves the loop idle for the first 100 ns or so of a wake (see "Output cycles lost in slow start-up samples").

## CLK_OUT too weak for its load at slow

The clock gate sg13g2_lgcp_1 drove the CLK_OUT pin directly, through its own output stage of a 1.12 um PMOS and a 0.74 um NMOS. The testbench fixture had put the 50 fF of wire on the load buffer's output, so the pin saw only the buffer's input and the duty bench passed. With the wire on the CLK_OUT net, as the datasheet gives the load, the duty bench at slow gives no figure: CLK_OUT no longer reaches 90% of VDD at 1.25 GHz, and its window at VDD holds no full-swing cycle (signoff sim duty at slow, nominal, with the fixture's load moved and the old top level). The rise through the gate's weak PMOS into 60 fF is much slower than the fall, so the duty cycle at mid level falls well under clk_int's.

A lab deck outside the project drove the gate from a 1 GHz kit-inverter clock, with clk_int carrying its three flops and 10 fF of wire, and CLK_OUT loaded by 50 fF and an sg13g2_buf_8 on its own supply. It gives the change of duty cycle from clk_int to CLK_OUT at mid level, in points, for each driver placed after the gate:

| Driver after the gate | slow (ss, 1.08 V, -40 C) | typical | fast (ff, 1.32 V, 85 C) | ff, 1.32 V, -40 C |
|---|---|---|---|---|
| none | -14.02 (high level 0.86 V) | -5.80 | -2.65 | not run |
| sg13g2_buf_4 | -5.42 | -3.30 | -2.49 | not run |
| sg13g2_buf_8 | -3.31 | -1.88 | -1.31 | not run |
| inv_2, inv_8 | -2.30 | -1.21 | -1.01 | not run |
| inv_2, inv_4 | -3.46 | -2.04 | -1.35 | -1.33 |
| inv_1, inv_4 | -1.88 | -0.97 | -0.89 | -0.76 |
| inv_1, inv_8 | -0.16 | +0.25 | -0.36 | -0.09 |
| inv_2, inv_16 | -0.97 | -0.24 | -0.57 | -0.36 |
| inv_1, inv_16 | +3.87 | +2.20 | +0.54 | +0.96 |

A buffer leaves the gate's own skew in place, because its first stage is light and its second heavily loaded. With an inv_1 behind the gate, the gate's output stage sees a small load, and the inv_1 drives the inv_8 at about the fanout at which the inv_8 drives the pin, so the slow rise of each stage is offset by the fast fall of the next. The top level now drives CLK_OUT through an inv_1 and an inv_8. In the same deck it moves the duty cycle by -0.86 to +1.11 points over ss at 85 C, ff at 1.08 V and 85 C, ss at 1.32 V and -40 C and the sf and fs corners at typical, at 1.0 GHz, and by at most 0.54 point at 0.5 GHz.

On the macro with the datasheet's load, `signoff sim duty` (nominal, this revision) reads 50.04 to 51.00% at typical, 48.66 to 51.01% at slow, 49.57 to 50.14% at fast and 49.38 to 50.66% at slow and 85 C, with a phase spread of 0.32, 0.83, 1.33 and 0.11%. The inv_8 adds about 40 nA of leakage at fast, so the power-down current there reads 4.870 uA against 4.827 uA (signoff sim pd at fast), and charging the wire from VDD raises the current at 1.0 GHz to 2.742 mA from 2.625 mA (signoff sim supply at typical). In the clean-clone CI run of commit 2eac914 the nominal figures are the same, and the ten typical samples read 1 to 2 points higher than with the gate driving the pin, because the gate's own skew of about -2 points at typical has gone: sample 3 reads up to 61.34% (59.51% before) and sample 9 down to 39.10% (38.00% before), so the mismatch rows still miss. The case at slow and 85 C runs outside CI, because CI is already over its time budget; `signoff sim signoff/cinchclock.toml duty --corner slow --at temp=85` repeats it.

## Settling at the floor after a long park

The wake bench released its first case, at VCTRL = 0.3 V, into a 200 ns record and took the mean of its last ten cycles, 160 to 205 ns after release, as the settled frequency, while the frequency was still rising; its second case, at VDD, followed a park of about 60 ns. Each case now runs as a transient of its own from the parked operating point: the floor case for 600 ns, with the mean over its last 200 ns as settled, and the case at VDD to 12 ns after READY, with the mean over its last 50 ns; the script refuses a settled window whose halves differ by more than 0.5%. On the previous circuit this bench reads 252.2 ns to settle at the floor (0.2307 GHz settled) and 55.0 ns at VDD at typical (signoff sim wake at typical, commit 1ed241d), against 150 ns.

At VCTRL = 0.3 V the control device carried 0.09 uA, and the sense node ns, which the park holds at VSS, was charged by that current alone. Its capacitance, about 0.45 pF, was half the channel of the 64u input cascode, which sits in triode on ns at the floor. In a lab deck outside the project (vtoi, replica_bias, park_delay and the schematic core at typical, VCTRL = 0.3 V through 10 kOhm, released at 5 ns from the parked operating point, 800 ns), ns read 98.4 mV 150 ns after release against 118.1 mV at the end, relaxing with a time constant of about 85 ns, and the ring ran 3% slow at 150 ns.

Attempts in the same deck, with the time until every ring period stays within 2% of the mean over the last 200 ns (ns):

| Variant | typical | ss, 1.08 V, 85 C | slow | fast |
|---|---|---|---|---|
| before: 1 uA keep-alive into DSUM, cascodes 64u/0.5u | 197.4 | not run | not run | not run |
| 1: the keep-alive moved into ns, from pb | 161.1 | not run | not run | not run |
| 2: as 1 with 2 uA, floor 34% higher | 102.5 | not run | not run | not run |
| 3: as 1 without the input cascode | 43.1 | 80.9 | 78.9 | 52.7 |
| 4: as 1 with both cascodes 16u/0.5u | 82.4 | 94.0 | 92.7 | not run |
| 5: as 1 with both cascodes 32u/0.5u | 108.7 | 131.5 | 112.7 | not run |
| 6: as 3 with 10 uA into ns while the boost is on | 63.1 | 82.4 | 62.0 | not run |
| 7: as 4 with the same boost into ns | 41.4 | 66.7 | 55.9 | not run |
| 8, kept: as 7, the keep-alive without a switch and a park pull-up on the boost source | 48.7 | 66.1 | 54.6 | 35.2 |

Without the input cascode (3) the copy's drain sits about 80 mV under ns at the top, and the top current fell 3.8% at typical. With both cascodes at 16u the copy still matches the sense device (21.14 against 21.03 uA at typical and 19.70 against 19.73 uA at slow, at VDD, operating points of variant 4 in the same deck), and the input cascode's channel on ns is a quarter of what it was. Once ns has its own 1 uA, what is left at the floor is the PMOS diode's recovery after the start-up boost: at ss and 85 C, where the boost lasts longest, the ring runs 10% fast 60 ns after release and 2.9% fast at 70 ns (variant 7). At VDD variant 8 settles in 42.0 ns at typical and 53.6 ns at fast (46.8 and 54.9 ns before), and the ring's top frequency at typical is unchanged (0.6180 against 0.6181 GHz).

On the macro, signoff sim wake (this revision) reads 55.1 and 49.3 ns to settle at the floor and at VDD at typical, 65.2 and 22.4 ns at slow, 43.6 and 64.3 ns at fast, and 70.8 and 41.3 ns at ss, 1.08 V and 85 C, with first edges of 9.33, 11.57, 7.79 and 14.56 ns at the floor. The keep-alive now reaches VBN through the copy, so the floor at fast falls to 0.3801 GHz from 0.4192 GHz (signoff sim span at fast); linearity at typical reads 1.81% against 2.42% (signoff sim linearity at typical), and the power-down current at fast 4.869 uA (signoff sim pd at fast). The clean-clone CI run of commit 22abe7f gives the same wake, span, linearity and power-down figures at the three corners.

## Steps to the floor at fast after the sense-node bias

The clean-clone CI run of commit 95d0a2e, the first with the sense-node bias, missed two rows at fast that the run of commit 2eac914 met. The duty search's 1.0 GHz window ended at 0.9783 GHz, 2.2% off, and step_ratio read 56.8% after the step from 0.6 VDD to 0.3 V. Lab copies of the two CI decks at fast, with the CI run's netlists, repeat both figures. They give 0.76% for step_ratio with the previous vtoi, and the figures below with the variants.

Both come from the known stop of the ring after a large VCTRL step down at fast ("Ring stops after a VCTRL step at fast"). After the step to 0.3 V, DSUM rises and I_cont falls within about 5 ns. The replica loop takes about 25 ns to raise VBP, so for that time the loads are too strong for the current, and the swing collapses from about 160 ns. The previous vtoi did the same: the swing was under 3 mV from 164 to 188 ns. The ring then regrows from a residual of microvolts, e-folding every 3 to 4 ns.

With the previous vtoi, the slow tail of ns kept I_cont a few percent above its final value 40 ns after the step, and the ring regrew from about 188 ns. With the sense-node bias, ns reaches the floor sooner, and the floor at fast is lower, because the bias lifts ns and so takes current from the control device (VBN settles at 305 against 319 mV). The ring then regrows from about 200 ns, and step_ratio's window opens at 203 ns. While the swing is small, the converter and the duty loop toggle on the weak decision signal, so clk_int ran at 4.7 times the ring in that window. The figure then hangs on the regrowth's timing to within a few ns, which is why the variants spread from 0.35 to 112%.

| Attempt, lab copy of the step_ratio deck at fast | step_ratio |
|---|---|
| previous vtoi | 0.76% |
| kept vtoi | 56.8% |
| 1: 150 kOhm in series with the control gates, a pole of 15 to 25 ns | 0.35%. The duty search at fast then ended 9.2% off 1.0 GHz, because its readings 26 ns after each step were not settled, and the model bench's 40 ns holds would read points that were not settled either. Not kept |
| 2: 50 kOhm, 25 kOhm | 92.6%, 109.7% |
| 3: the replica OTA's fixed tail three times larger (1.5u/4u) | 20.0%. VBP rose no faster in the first 10 ns, and the ring stopped as before |
| 4: the bias at 1.25 uA and at 2 uA | 112.6%; 1.29%, with the floor about 45% higher at typical. Not kept |
| 5: 0.5 uA into ns, with the former 1 uA keep-alive into DSUM restored | 1.60% |
| 6: both cascodes 32u, both 64u | 84.8%; 1.75%, and at 64u the floor wake in the chain deck took 131.6 ns at typical and 160.8 ns at ss and 85 C |

No variant of vtoi alone gives both the settling at the floor and the step at fast. The fix that is left is the replica loop's large-signal tracking, or the ring's restart, which this change does not take up. step_ratio at fast stands in the pending list.

The duty search missed for a different reason. Its first step, from VDD to 0.5864 V at fast, stopped the ring from 186 to 202 ns. Its first reading, 26 ns after the step, fell while the ring was restarting: the lab copy read 1.14 GHz at 28 ns, 0.978 GHz at 40 ns, and 0.965 GHz settled from 60 ns. The first reading was taken as 1.0145 GHz, and the secant built on it crept to 0.9775 GHz in its five steps. The 1.0 GHz search's first reading now waits 60 ns. The lab copy at fast then lands at 1.0011 GHz in two steps, with 49.72 to 50.16% duty, and the previous vtoi lands in one step.
