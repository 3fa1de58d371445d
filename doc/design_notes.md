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
