Design review
=============

The plan of cinchclock was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it and reported the faults that they could show. The table keeps each finding, the fix that was put into the plan or the design, and the test or run that covers it. The last column says whether that test or run exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - DR-1
     - The swing is rsil times a constant copy of IREF, so it runs from 171 mV (fast, cold) to 337 mV (slow, hot). At slow and 85 C the top frequency falls, and at 171 mV a cell with 150 mV of pair overdrive has too little gain.
     - high
     - Sizes are set for the smallest swing (pair overdrive under 100 mV, Gm overdrive under 70 mV). The span rows run every corner at -40 and 85 C.
     - span bench at both temperatures, every corner
     - yes
   * - DR-2
     - In power-down with VCTRL at VDD, VBP holds its running value, the loads conduct and the VCTRL device stays on, so the power-down current is 50 to 90 times its limit.
     - high
     - The park pulls VBP to VDD and opens the VCTRL branch and every mirror branch with series switches. The IREF diode stays biased.
     - pd bench, entered from a running state at VCTRL = VDD and read 110 to 130 ns later
     - yes
   * - DR-3
     - With 150 mV of Gm overdrive the sum moves between about 1.3 and 1.7 I0, and each percent of error in 1.5 I0 moves the duty cycle by 0.9 to 1.6 points. A PMOS diode cannot carry a difference current of both signs.
     - high
     - Gm overdrive under 70 mV. 1.5 I0 comes from six half units under a pair replica, with its drain at the Gm tail's drain voltage. The sum and 1.5 I0 each have their own diode, and the difference is taken after the current amplifier.
     - duty bench and its mismatch rows; the duty bench prints the step of the summing diode
     - yes
   * - DR-4
     - The OTA cannot pull VBP low at slow, and at the floor current the replica node is 75 to 300 kOhm, so a grounded capacitor large enough for a stable loop makes VBP slew for 100 ns on wake.
     - high
     - The OTA tail copies I_cont and adds a floor. The loop is compensated by a Miller capacitor across the replica load rather than by a grounded capacitor on VBP, which settles VBP in a few ns. The replica cell is twice a ring cell.
     - stability bench at VCTRL = 0 and at VDD, every corner
     - yes
   * - DR-5
     - Retiming READY on the falling edge of clk_int lets GATE change inside the setup window of the clock gate, so the first CLK_OUT pulse can be a runt.
     - high
     - Two sg13g2_dfrbp_1 on the rising edge of clk_int retime READY into GATE.
     - wake bench prints the width of the first CLK_OUT pulse after READY
     - yes
   * - DR-6
     - PD rising just after a rising edge of clk_int parks the analog chain early and cuts the CLK_OUT pulse, or leaves CLK_OUT high.
     - medium
     - The analog park is delayed on the rising edge of PD only, and clk_int parks low. GATE falls through the retiming flops (see R2-1).
     - pd bench enters power-down 0.1 of a period after a rising edge and prints the last CLK_OUT pulse
     - yes
   * - DR-7
     - With PD low while VDD ramps, nothing is reset and runts reach CLK_OUT.
     - medium
     - PD must be high while VDD and IREF ramp. Every flop is reset by PD or by the delayed park.
     - a wake case with a supply ramp under PD (supply_ramp bench, own rows supply_ramp_clean, supply_ramp_runts and supply_ramp_count)
     - yes, at typical
   * - DR-8
     - 1.3 GHz at slow on the schematic, less the extraction loss and mismatch, falls below 1.0 GHz. At fast the unclamped clock reaches 2.3 to 2.9 GHz.
     - high
     - I_cont is clamped from IREF. The span bench prints the top frequency and the narrowest CLK_OUT pulse at every corner.
     - span bench, startup mismatch row
     - yes; the top frequency at slow is open (see the pending list)
   * - DR-9
     - The clock gate driving the buffer has unequal rise and fall delays, which costs up to 2.6 points of duty cycle at slow.
     - medium
     - Duty is measured on CLK_OUT with the sg13g2_buf_8 load.
     - duty bench
     - yes
   * - DR-10
     - A ring laid in one row has a crossed link five times longer than the others, which makes the three output cycles unequal.
     - medium
     - The drawn ring is folded into two rows (cells 1 to 3 over 6 to 4), so the crossed link is as short as the others; the extracted ring nets carry 13.9 to 16.2 fF of wiring each (capacitance extraction of `signoff run signoff/cinchclock_core.toml`).
     - duty rows on the extracted core
     - yes: the core is drawn with the ring folded into two rows, and the macro's rows run on its capacitance extraction
   * - DR-11
     - READY comes 272 clk_int cycles after start, and the locked rows imply more simulated time than 30 minutes of CI allow at a plain run.
     - high
     - Benches that read CLK_OUT start at VCTRL = VDD, searches use the secant method, and the duty mismatch rows use 10 samples.
     - the README records the CI wall time and the CPU time of each bench
     - yes
   * - DR-12
     - An IREF-fed node that is discharged in power-down takes 6 to 8 ns to return, and VBP parked at VDD must slew 0.8 V, so the first edge lands at 11 to 16 ns.
     - medium
     - The IREF diode and the NMOS mirror gates stay biased in power-down. A boost current charges VBN for a few ns after release, and the Miller-compensated loop settles VBP quickly.
     - wake bench at every corner
     - yes
   * - R2-1
     - PD clearing GATE asynchronously can land just before a rising edge of clk_int while the clock gate's latch is transparent, so the last CLK_OUT pulse can be a runt, for about one power-down in twenty.
     - medium
     - READY falls with PD, and its fall reaches GATE through the two retiming flops on rising edges of clk_int. Only the delayed park resets those flops. The park delay is about 20 ns at typical, more than three clk_int periods at the floor.
     - pd bench prints the last CLK_OUT pulse and the runts after PD rises; the row pd_last_pulse sweeps the PD phase at typical
     - yes
   * - R2-2
     - The parked ring steers two Gm cells into the sum, so if a sum above 1.5 I0 meant clk_int high, clk_int would rise on release before any ring node moved.
     - medium
     - The converter's polarity makes a sum above 1.5 I0 read low, and the park holds clk_int low. The wake bench accepts the first full-swing edge only after the first crossover of ring cell 1.
     - wake bench
     - yes

Review of the first cut
-----------------------

The landed first cut was run on a fresh clone and its output path was probed on the schematic. Each finding keeps the run that now covers it; "exists" says whether that run is in the project and what it showed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - FC-1
     - The decision signal after current_amp was 20 to 60 mV peak to peak against a converter offset of about 20 mV sigma; most mismatch samples gave no clock.
     - high
     - Limiting Gm cells with two pre-stages, resistive summing loads, a differential current_amp on rsil loads, an NMOS-input converter and a duty loop.
     - duty and start-up mismatch rows; the crossing probe prints the decision signal at the top of the range
     - yes; the probe read 91 to 273 mV peak to peak over the crossings of the previous revision and 98 to 186 mV over the four transistor crossings of this one (Crossings), under the 150 mV peak of the rules, and the mismatch rows are in signoff/pending where they miss
   * - FC-2
     - The ring's taps are near sines of 120 to 180 mV, and the single-stage Gm pairs stayed linear.
     - high
     - Two gain stages ahead of each steering pair.
     - core_ratio on the extracted core (core_function row); the crossing probe prints sum minus 1.5 I0
     - yes; core_function is met at every corner; the gm_step bench prints each active Gm cell's step at VCTRL = VDD on the extracted core: 46% of I0 at typical and 18% at fast, so the cells do not limit fully at the top (output_path_rules in signoff/pending)
   * - FC-3
     - clk_int stopped at fast, -40 C and VCTRL = VDD.
     - high
     - The converter was rebuilt; the clamp comes from a 20 uA reference.
     - span rows at -40 C at every corner; the fast crossings
     - yes; clk_int runs at fast, -40 C at 1.32 and 1.08 V in the crossing probe
   * - FC-4
     - The top at slow, -40 C was 1.15 GHz on the schematic, and slow 85 C gave no figure.
     - high
     - Clamp at 80 uA, chosen from three attempts recorded in the design notes.
     - span rows at slow; the slow 85 C crossing
     - yes; the extracted top at slow is recorded in the README; the 1.3 GHz schematic target at slow is open (signoff/pending, crossings)
   * - FC-5
     - The converter's PMOS-input stages and current_amp's triode loads had no headroom at slow.
     - high
     - NMOS-input converter stages on rsil loads; current_amp on rsil loads.
     - crossings; every slow row
     - yes; the converter clocks in every crossing
   * - FC-6
     - The vtoi control branch was in triode at VCTRL = VDD at slow.
     - medium
     - Bottom-sensed control pair under a clamp.
     - bias_vtoi block bench at slow
     - yes; at slow (this revision's signoff sim run of bias_vtoi) the lower VCTRL device is 53 mV into triode at VDD - 0.1 V, where I_cont is 75.5 uA against 79.1 uA at VDD, so FC-6 stands in signoff/pending
   * - FC-7
     - Benches that could not fail: the duty search never reported a miss, the span window at 0.3 V held 4 cycles at slow, the duty bench ended in a divide error at slow, and the jitter estimate left the converter out without saying so.
     - medium
     - The duty script fails when a window is more than 1% off 1.0 or 0.5 GHz; every window needs 10 cycles; the secant step is guarded; the jitter script says that it covers the ring only.
     - known-answer tests test_duty_search_miss_fails, test_duty_search_within_tolerance and test_supply_search_miss_fails; duty and span at slow
     - yes; the supply script now refuses a window more than 1% off 1.0 GHz as the duty script does, and the search reads one cycle in a 24 ns window when three do not fit in 12 ns (design notes, "Duty search blind under 0.25 GHz")
   * - FC-8
     - A reference with a finite output resistance gave a NaN operating point; four slow start-up samples stopped with 'timestep too small'; several nodes floated in power-down.
     - medium
     - Park pull-ups or pull-downs on every stage output of the new converter, Gm cells and bias blocks; the duty loop's pair source now has one. Every bench reference has 10 MOhm in parallel with its 20 uA source.
     - pd and startup rows with a finite-resistance reference
     - partly: the resistor is in every bench; lab operating points show that it is not the cause, and that the operating point exists but ngspice's gmin and source stepping miss it in some slow samples; 27 leakage-held source nodes are still undefined in PD (design notes, "Operating point lost in slow mismatch samples"; signoff/pending, fc8)
   * - FC-9
     - READY left the macro straight from the co-simulation bridge.
     - low
     - An sg13g2_buf_2 drives READY.
     - wake bench
     - yes
   * - FC-10
     - CI took 31 minutes on 8 cores.
     - medium
     - Shorter benches.
     - the README's CI table
     - yes; the extracted core made every run slower, and CI is over 30 minutes: 67 minutes in the previous revision's clean-clone run, and this revision's duty runs are slower again (README, section CI; signoff/pending, ci_time)

Review of the revised output path
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - OP-1
     - A limiting Gm cell switches where its input crosses its own offset; 5.4 mV sigma gives 2 to 3 points of duty sigma.
     - high
     - 12u/0.5u first-stage inputs, and a duty loop for the part common to the three output cycles.
     - duty mismatch rows
     - yes; the Gm offset is 7.4 mV sigma at typical in a 30-sample lab run, over the 3 mV rule (design notes; signoff/pending, output_path_rules)
   * - OP-2
     - A clamp from IREF gives the same current at every corner, so the top spreads with the swing.
     - high
     - The swing reference was made flatter in temperature; the clamp is set where the converter clocks at fast.
     - span rows at both temperatures; the fast crossings
     - yes; the top spread 1.52 to 1 over the crossings of the previous revision; in this revision's four transistor crossings it runs from 1.064 GHz (slow 85 C) to 1.536 GHz (fast -40 C), 1.44 to 1 (Crossings)
   * - OP-3
     - The summing diodes forced a sum-node pole at 2 to 3 GHz.
     - high
     - rsil summing loads of 1.8 kOhm in the combiner.
     - a decision-signal block bench
     - yes; the path_poles bench gives the sum node's pole at 1.87 GHz at typical, and a, b and the converter's first stage at 1.99 and 1.85 GHz, under twice the top frequency (output_path_rules in signoff/pending)
   * - OP-4
     - Drains that follow VDD push the frequency with the supply.
     - medium
     - Ring tails of 4u/1u, long vtoi mirror devices.
     - the supply bench prints supply.pushing_pct_per_v; own row supply_pushing
     - yes; 28.8 %/V at typical in this revision's signoff sim run, after the replica OTA's mirror went to 2u/2u (design notes, "Supply pushing from the replica OTA's gain")
   * - OP-5
     - Longer ring tails load VBN and slow the wake.
     - medium
     - Ring tails at 4u/1u with the boost on the PMOS diode of vtoi.
     - wake rows at slow
     - yes; at slow the first edge comes 11.7 and 11.8 ns after release and the frequency settles in 95.5 and 31.4 ns (VCTRL = 0.3 V and VDD, this revision's signoff sim run)

Review of the drawn core
------------------------

The landed drawn core was run on a fresh clone, and its waveforms were read node by node. DC-3, DC-4, DC-8, DC-9 and DC-10 were measured again on the clean-clone CI run of commit 8e9223c. DC-1, DC-2, DC-4, DC-5, DC-7 and DC-10 were taken up in the revision with the tiled Gm cells, and their last column names the runs of that revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 18 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - DC-1
     - The six Gm tail nodes carry 21.5 to 50.3 fF of wiring, so at fast every third CLK_OUT cycle runs about 6% slow and the wake rows give no figure there.
     - high
     - The three active paths and the dummies drawn as one repeated tile.
     - own row phase_spread; wake rows at fast
     - yes; every Gm cell is drawn as one tile, each Gm tail node carries 6.6 fF of wiring (design notes, "Gm cells drawn as one tile"); the row phase_spread reads 0.33, 0.81 and 1.38% at typical, slow and fast, and the wake rows give 7.90 and 8.71 ns to the first edge and 40.0 and 39.3 ns to settle at fast (clean-clone CI run of commit c496064)
   * - DC-2
     - The duty search at fast lands 2% off 1.0 GHz, so the duty rows give no figure there.
     - high
     - A search that lands within 1% at every corner; a miss still fails the run.
     - duty rows at fast and over the ten samples
     - partly; the searches read the ring tap and land within 1% at every corner, and the duty rows are met at fast; four of the ten typical samples give no figure, because their CLK_OUT window at VDD, read before the searches, holds fewer than nine full-swing cycles (DC-10; clean-clone CI run of commit c496064; signoff/pending)
   * - DC-3
     - CI took 89 minutes on 8 cores and 656 CPU-minutes.
     - high
     - Benches that search while the sequencer counts, windows sized for the figure, only the nodes that a script reads, reltol 1e-3 and a shorter operating-point transient; no row, corner or sample dropped.
     - the README's CI table from a clean-clone run; ci_time
     - the README's CI table comes from the clean-clone run of commit c496064: 36.1 minutes and 255 CPU-minutes with one thread per ngspice run, over the 30-minute and 150 CPU-minute aims, so ci_time stays in signoff/pending
   * - DC-4
     - With the ring stopped, the converter and the duty loop make a clock of their own.
     - high
     - The duty loop's correction must not make the converter toggle on a static input.
     - own row stopped_ring: clk_int edges in 1 us with the core's tail bias at VSS, every corner
     - yes; no clk_int edge in 1 us at any corner, with a duty loop whose range stays inside a hysteresis pair of the converter (design notes, "Converter and duty loop as one oscillator"); a planted fault widens the range and fails the row
   * - DC-5
     - Little margin on the extracted core: top at slow and 85 C 1.063 GHz, 2.87 mA at 1.0 GHz.
     - medium
     - Record each ring net's capacitance by component; a Gm first stage with gain.
     - span at slow; the extraction breakdown in the design notes
     - yes; the Gm inputs shrink to 8u/0.5u behind a first stage with gain, the top at slow and 85 C rises to 1.124 GHz and the current at 1.0 GHz falls to 2.625 mA (design notes, "Gm cells with gain"); the ring nets' split into ring devices, Gm inputs and wiring is recorded for the first Gm sizes and was not rerun for the smaller inputs
   * - DC-6
     - The parked operating point depends on the bench reference and on the bench's operating-point settings; 27 source nodes are held only by leakage in PD.
     - high
     - Every node defined in power-down by park devices inside the blocks.
     - own row on operating-point failures, both reference styles
     - no; the replica loop's rep and repl are parked now (DC-8), the rest stand in signoff/pending as fc8
   * - DC-7
     - After VCTRL steps at fast, or a 1 ns PD pulse, clk_int can lock at a fifth of the right frequency.
     - high
     - Rule 2 of the output path at every corner, and a converter with no state that outlives one output cycle.
     - own row step_ratio on a short step bench
     - yes; step_ratio reads 0.07 and 0.08% at typical and slow but misses at fast with 56.8% (clean-clone CI run of commit 22abe7f; 0.76% at fast in the run of commit c496064), because after the step to 0.3 V the ring now restarts only as the window opens (design notes, "Steps to the floor at fast after the sense-node bias"; signoff/pending); the duty loop's filter on rhigh and the converter's hysteresis leave no state that outlives an output cycle; rule 2 of the output path is still missed at fast and in six crossings (Crossings)
   * - DC-8
     - Wake at the floor at typical: VBP is kicked to 1.47 V and held near 1.1 V for about 30 ns, so the first edge comes at 43.1 ns.
     - high
     - The replica node and its follower's source are parked at VSS, so the loop pulls VBP down from release; the follower's source had sat at 3.43 V in PD (design notes).
     - wake_edge and wake_settle at every corner, both VCTRL ends
     - yes; 9.42 and 9.86 ns to the first edge at typical, 11.63 and 11.34 ns at slow, 7.90 and 8.71 ns at fast (clean-clone CI run of commit c496064)
   * - DC-9
     - The jitter bench lost its operating point at typical and slow, so the stretch row had no figure there.
     - medium
     - The bench's reference as the macro benches'; the search starts at VDD and limits its steps.
     - jitter at every corner
     - yes; 3.16, 2.50 and 3.61 ps at typical, slow and fast (clean-clone CI run of commit c496064)
   * - DC-10
     - Duty over the ten typical samples: sample 5 at 40.2%, three samples with no figure.
     - high
     - Rule 1 of the output path and the duty loop's range; a search that lands within 1% in every sample.
     - duty_mismatch_min and _max, every sample with a figure
     - no; six samples give a figure, from 39.10 to 61.34%, and four give none (clean-clone CI run of commit 2eac914); the output edges move by tens of picoseconds for a few millivolts of offset anywhere in the path, and three attempts are recorded in the design notes ("Output edges over mismatch"); the same offsets make the converter lose one output pulse in three in six of the 30 slow start-up samples, with seven attempts recorded ("Output cycles lost in slow start-up samples"); signoff/pending
   * - DC-11
     - A PLL bench holding VCTRL through 1 GOhm loses the operating point.
     - high
     - As DC-6.
     - the operating-point row with VCTRL through 1 GOhm
     - no
   * - DC-12
     - CLK_OUT driven by the clock gate alone into 50 fF of wire and a buf_8: 33% duty at slow and 1.0 GHz.
     - high
     - An inv_1 and an inv_8 after the gate, with matched fanouts.
     - duty rows at every corner on the datasheet's load
     - yes
   * - DC-13
     - From a long park at VCTRL = 0.3 V, frequency settled 215 to 250 ns after PD fell; the wake bench's reference was not final.
     - high
     - 1 uA and a release boost into vtoi's sense node.
     - wake_settle_floor, every corner
     - yes
