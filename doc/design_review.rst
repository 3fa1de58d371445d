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
     - a wake case with a supply ramp under PD
     - no, not built yet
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
     - Equal estimated wire loads on all twelve ring nets. The drawn ring is to be folded into two rows.
     - duty rows on the extracted core
     - schematic part yes; layout not built yet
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
