Design review
=============

Each entry is a case that was worked through the plan against the requirements before design work and failed, with the fix taken and the test or run that covers it. Entries R1 to R10 were found before any circuit existed. Entries S1 to S3 were found later by reading the plan, and were then run on the circuit where a block existed. Entry C1 is a change of the architecture made during design, reviewed in the same form. Entries R11 to R19 were found in the first whole circuit, with the runs named in each, and entry C2 is a change of the pump core made while they were fixed. Entries C3 to C5 were found once the wire loads, the drawn core and the sequencer were in the whole circuit. Entries R20 to R25 were found in the signed-off circuit, with the divider and discharge stack rerun alone after a discharge, the re-enable bench run on past its end, and `.ci/run` timed on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 1.32 V with drivers on VDD, a receiving node sits the per-stage excess below its stage input while its NMOS gate rises by the full swing, so the NMOS sees 1.5 to 1.9 V. Slow edges cannot help in stages 2 to 5.
     - serious
     - Main and auxiliary drivers run from VRAIL, regulated to VREF (cp_rail). The swing is then 0.98 V at every supply and the excess at most 0.44 V in regulation.
     - stress bench at 1.32 V, every corner, peaks per device group and per stage
   * - R2
     - An auxiliary kick that lands after the main edge leaves the giving PMOS off during the edge, so the receiver cannot track and the kick adds to the residual, 1.55 to 1.9 V.
     - serious
     - The auxiliary fall starts once the main phase has passed its mid-point and is no faster than the main edge. Cs gives a kick of 0.70 to 0.80 of the rail with the auxiliary node's own load counted.
     - stress bench (PMOS and auxiliary groups), timing bench at each corner
   * - R3
     - With the Metal5 bottom plate on the driver, each pumped node carries only 25 to 40 fF, so the coupling ratio is 0.98 and the swing from VDD alone would be 1.29 V at 1.32 V.
     - serious
     - Covered by the 1.0 V rail. Every budget takes a coupling ratio of 0.98.
     - stress bench
   * - R4
     - Discharge with stack gates on the divider taps only: the upper devices become source followers and the top one holds a quarter of VOUT plus Vgs. Below about four thresholds the stack stops.
     - serious
     - Five devices, the bottom one on DISCHG and current-limited, the four above in isolated PWells with gates on FB, T2, T3 and VOUT. FB is pulled to VDD while DISCHG is high.
     - stress bench (discharge from regulation at 1.32 V, stack group), discharge bench
   * - R5
     - DIS with EN high, or EN after a partial discharge, fires every slot into the stack and overstresses the core.
     - serious
     - DIS blocks firing in the phase generator, the stack's bottom device turns on only once the generator is idle, and EN is ignored while DIS is high.
     - stress bench sequence with DIS during an open slot and a re-enable request during discharge; re-enable bench (discharge from 4.0 V with the enable request held, EN after the 20 us interval, rows stress_reenable, reenable_floor and reenable_interval at 1.32 V); sequencer bench (DIS over a held enable, a short discharge request with an enable waiting)
   * - R6
     - EN falling mid-slot removes the bias under the delay cells and leaves main high and auxiliary low on leaking nodes at 85 C.
     - moderate
     - EN is sampled at slot boundaries and only stops new slots. The open slot closes with its bias, and IDLE then turns off bias and rail. The idle state is held by static gates.
     - stress bench with EN falling 10, 25 and 45 ns into a fired slot
   * - R7
     - At slow the receiving NMOS gate ends each slot only a fifth of (VOUT - VDD) above its stage input, so the pump is current-limited and the rise takes 10.9 to 12.4 us with 1.8 pF.
     - moderate
     - Pumping capacitors of about 2.5 pF.
     - rise bench at slow
   * - R8
     - A 5 MOhm rhigh divider draws 1.1 to 1.3 uA at bcs and 85 C, and narrow units match poorly.
     - moderate
     - About 7 MOhm of 0.8 um wide units.
     - regulation bench divider current at fast, mismatch bench
   * - R9
     - About 18 whole-circuit runs of 20 us per landing exceed 30 minutes on 8 cores.
     - moderate
     - One whole-circuit rise run per corner. The other benches start from preset nodes and stay short, and each bench's CPU time is recorded.
     - CPU time per bench and CI wall time in the README
   * - R10
     - The stress budget line summed to 1.42 V, not the 1.40 V stated.
     - moderate
     - Budget restated with a coupling ratio of 0.98 and the 1.0 V rail.
     - stress bench
   * - S1
     - After a discharge FIRE is held low by the SR latch, and FB starts above VREF after re-enable, so logic that raises READY on "enabled and FIRE low" would report regulation with VOUT near 0 V.
     - serious
     - READY is set only after FIRE has gone high and then low since the enable, with DIS low and the bias settled (lunboost_seq). The FIRE history is cleared whenever EN is low, and a discharge holds DIS for its whole interval before EN may return.
     - sequencer bench in Icarus on the RTL and the synthesised netlist (FIRE low alone, a stale FIRE low after a discharge, a toggling comparator during bias start), and its planted fault ready_on_fire_low
   * - S2
     - An unloaded bench preset to 5.5 V reports the preset when the pump delivers nothing, because leakage moves 20 pF very slowly.
     - moderate
     - The unloaded bench presets VOUT to 4.0 V with consistent stage nodes, fires every slot and measures only after the output has risen and settled.
     - unloaded bench, unloaded_delivery row (rise above the preset at 1.08 V)
   * - S3
     - During discharge the top stack device is diode-connected on VOUT and the forced FB feeds about 0.2 uA back into VOUT through the divider, so VOUT can stop a few tenths of a volt above ground with no load.
     - serious
     - A bypass NMOS (MNB) from VOUT into the stack, gated by T3, carries the stack current once VOUT falls below VDD. The discharge bench then ends within 50 mV of ground 20 us after DISCHG rises, at every corner.
     - discharge bench, discharge_floor row (final VOUT without load current)
   * - C1
     - Current-starved delay cells on the constant-gm bias follow its current, which moves from 1.0 uA at slow to 4.4 uA at fast, and the supply. The turn-off interval then spans 0.31 ns at fast to 10.2 ns at slow against 1.5 to 6 ns, and at slow the delay chain fills most of the slot.
     - serious
     - Each delay half is an inverter driving an rppd resistor into a MIM capacitor, squared by a long-channel detector. The interval follows R C, which moves about 1.5 times over the corners. Replaced since by current-starved cells on a VREF/R current (R16).
     - timing bench at each corner (turnoff_min and turnoff_max rows)
   * - R11
     - The branch select was a NOR latch whose requests took both latch outputs. With both slot flip-flops set the latch rests with both outputs low, both requests stay high, and both main phases fire every slot with both auxiliary phases low, so VOUT drains back through the chain (unloaded bench at tt and fast, 1.08 V: 3.74 and 3.58 V from a 4.0 V preset).
     - serious
     - The requests take TOG and its inverse, so at most one slot flip-flop is set at a boundary, and IDLE clears TOG. Preset benches hold the slot flip-flops and the latch at a legal state through the operating point. Fixed: the unloaded bench gives 5.59 V at tt and fast.
     - both_high_ns in the rise, unloaded and stress benches (project rows, at most 0 ns), stress sequence from a power-up with EN high
   * - R12
     - At slow the auxiliary kick was too small for the main PMOS and the rail's pass drive was capped near 100 uA, so VRAIL sat at 0.61 to 0.75 V through the rise and the rise stopped at 3.15 V.
     - serious
     - Cs is 7u x 7u (kick 0.78 to 0.82 of the rail in the stage bench). The rail's tail follows its load, so the pass drive is no longer capped, and its reservoir is 16000 um2. The rail bench with the drivers pulsed gives a lowest VRAIL of 0.913 V at slow.
     - stage bench (kick_ratio), rail bench (vrail_min_v), rise bench at slow (vrail_min_v)
   * - R13
     - The rail sat 21 mV above VREF at fast, which the stress budget cannot carry.
     - serious
     - Each side of the rail amplifier is copied in full onto the pass gate, and the pass device is cut off whenever VRAIL is above VREF. The rail bench gives an offset of 0.03, -2.88 and 2.97 mV at tt, slow and fast.
     - rail bench (offset_mv), stress bench at fast
   * - R14
     - In idle the rail was pulled to ground, so the auxiliary phases fell and kicked every auxiliary node below its stage output, which turned every main PMOS on.
     - serious
     - The rail holds VREF through idle on a trickle tail (within 6.1 mV, rail bench). The stress sequence holds 5 us of idle before a re-enable and prints the output at its end (vout_idle_end_v). See also C2.
     - rail bench (vrail_idle_v), timing bench (idle_aux_min_v), stress bench
   * - R15
     - After a main fall the receiving node dips below its isolated PWell for the turn-off interval, and the giving node rises above its NWell. The isolation box was a capacitor in every bench.
     - serious
     - The stage bench runs one stage with the kit isolbox at enable, in the rise and in regulation: the NMOS drain junction reaches 0.87 V forward at slow at enable, 0.45 V in regulation, and the charge lost is at most 0.31% of the charge moved (5.1% at enable at the slow, hot crossing). The ring is tied to the stage input, so the vertical NPN current comes from the input. The isolbox still stops whole-circuit transients and stays a capacitor there.
     - stage bench (well_forward_v, junction_loss_pct), stress bench (vfwd per stage)
   * - R16
     - The turn-off delays were RC halves, not the current-starved line that the specification names.
     - moderate
     - Current-starved delay cells on VRAIL, biased by VREF across an rppd resistor through an amplifier loop. The turn-off interval is 3.10 to 3.35 ns at tt, 3.75 to 4.02 ns at slow and 2.71 to 2.97 ns at fast (timing bench).
     - timing bench at every corner (turnoff_min, turnoff_max, bias_pm_deg), crossings sweep
   * - R17
     - The top stack device holds a quarter of VOUT plus a threshold, and no slow figure existed.
     - serious
     - Measured: the stack group peaks at 1.358 V in the stress bench at slow and 1.32 V (run with default current and voltage tolerances), and the discharge bench gives 1.32 V at slow and 1.32 V.
     - stress bench at slow (vmax_stack_v), discharge bench
   * - R18
     - The unloaded bench's output carried 60 fF and no divider.
     - moderate
     - The bench carries the 20 pF load capacitor and the divider, with no load current.
     - unloaded bench
   * - R19
     - Solver tolerances moved a figure, and whole-circuit runs stopped with "timestep too small".
     - serious
     - Each stop fell on one event, the first delay output of the phase generator rising through its level shifter into the pass-gate XOR, with every logic state legal. The same deck stopped at the same point of an earlier clock period with another linear solver, and ran past it with any small change of the options. The operating point that fails at tighter options at slow ends in NaN on every node with the same trouble node, which points at a device evaluation rather than at the circuit. Every net of the phase generator and the comparator now carries an estimated wire load. The root cause in the solver was not found. See the design note on the whole-circuit time step for the runs and the comparison at tighter options.
     - rise at tt, slow and fast and stress at tt, slow and fast run to their ends (design note); tolerance study in the design note (tt and fast agree, slow fails its operating point at the tighter options); every whole-circuit bench at every corner in the sign-off run
   * - C2
     - Found while fixing R14: the auxiliary node of a branch can be left below its stage output after the auxiliary return, because the main PMOS gate is pulled down by its channel as the giving node falls. Its main PMOS then holds the pumped node at the stage output, so mc, which waits for the pumped node to fall below the stage output, never acts, and each kick adds 0.8 V (stress bench at tt and 1.32 V: 3.20 V).
     - serious
     - A second small PMOS on each auxiliary node, from the stage output with its gate on the other branch's auxiliary node, returns it to the stage output in every slot of the other branch, whatever the state of the pumped node.
     - stress bench at every corner (vmax_aux_v, vmax_pmos_v)
   * - C3
     - Power-up with the enable request already high: IDLE never rises, so nothing clears READY and the slot flip-flops. After the wire loads were added, READY came up high with both slot flip-flops selected, and DA and DB rose together to 0.56 V for 15.8 ns during the supply ramp (stress bench at tt and 1.32 V).
     - moderate
     - Two 2 x 2 um cap_cmim preset the READY latch on the ramp (READYN to VDD, READY to VSS), so GA and GB start cleared until the first slot.
     - stress bench at every corner (both_high_ns); the power-up segment of the stress deck at tt, slow and fast (design note: Stress bench, both main phases high during the supply ramp)
   * - C4
     - Pump EN taken from a flip-flop of the sequencer falls only just after a CLK edge, so the cases of EN falling 10, 25 and 45 ns into a fired slot cannot be reached through the sequencer, and a disable waits for the synchroniser.
     - moderate
     - EN and READY are each the AND of a flip-flop and the enable request, and DIS the OR of a flip-flop and the discharge request, so a stop acts at once. A request must hold its level for three CLK periods.
     - sequencer bench (checks 1 ns after every request change); stress bench through the co-simulated sequencer
   * - C5
     - In the drawn core the pumped nodes float until a main PMOS or a receiving NMOS conducts, so a main driver sees about 0.3 pF during its edge against the 12.6 pF lumped load of the timing bench. In the whole circuit the main phases switch in 0.13 to 0.17 ns at tt and slow and in 0.13 to 0.65 ns at fast, and the auxiliary phases in 1.27 to 1.84 ns (10 to 90%, regulation bench at tt, slow and fast, commit 2afe8c3), against the architecture's 2 to 4 ns. The auxiliary fall then starts after the main edge has ended, so the overlap of R2 does not shape the kick, and the edges couple through the core: a main rise lifts the idle main phase to 0.13 V and an auxiliary phase to 1.09 V, 0.1 V above the rail.
     - moderate
     - None yet. The stress, rise and regulation rows are met in the whole circuit with these edges. A first attempt, a main driver with a Miller ramp (commit 7091bd4), gave 2.27 to 2.71 ns at the core at tt, but it was not taken, because its timing-bench edges lie within 0.04 ns of both limits, it adds 19 uA at tt and the auxiliary fall still follows the main rise (design note: Main driver: edge set by a Miller ramp). Until a driver is taken, the timing rows judge the drivers into lumped loads only. The regulation bench now prints the main and auxiliary edges at the core apart.
     - open, listed as core_driver_edges
   * - R20
     - Re-enable after a discharge. While DISCHG was high, MPU held FB at VDD, and when DIS fell the divider's compensation capacitors left FB 1.19 V (tt), 1.07 V (slow) and 1.30 V (fast) above VOUT/4, decaying through about 1.75 MOhm per section. The comparator's trip after a re-enable then sat far below target (3.06 V 4 us after release at tt, 3.82 V only after 12 us at slow), so FIRE went high and low with VOUT near 1.5 to 3 V, READY rose far below target, and VOUT reached 3.84 V 7.8 us after EN at tt and 11.3 to 12.5 us at slow. With DIS held the pull-up drew 0.90 to 1.52 uA through the divider, over its 1 uA. The re-enable bench stopped 3 us after EN and the sequencer bench's pump model set FIRE from VOUT alone, so neither saw it.
     - serious
     - MPU is gone. The stack's upper gates are driven by maximum selectors, two small PMOS in one NWell each: MN2 takes the higher of FB and VDD, MN3 the higher of T2 and that gate, MN4 and MNB the higher of T3 and MN3's gate, and a PMOS on DISB holds MN2's gate at VDD through a discharge. The stack keeps its drive down to 0 V and no device drives a tap, so the taps hold their ratio through and after a discharge (design note: Divider memory after a discharge). The sequencer bench's pump model carries the divider's memory as two plusargs, and the re-enable bench runs on to READY.
     - release bench at tt, slow and fast (release_fb_error, release_trip), discharge bench with DIS held (divider_current_discharge), re-enable bench through READY at every corner (reenable_ready, reenable_rise), sequencer bench re-enable case with the old divider's memory failing in tests/test_sequencer_bench.py
   * - R21
     - Sign-off time. `.ci/run` took 8061 s on 8 cores for commit 2afe8c3 and 5938 s for 373c2c6, against 7200 s for a submission to land and the 30 minute aim. Whole-circuit runs cost 85 to 135 s of CPU per simulated microsecond, and the sign-off simulated about 300 us of whole circuit, including the whole pump again in the model's pump fit and a discharge stretch in both the stress and the re-enable bench.
     - serious
     - Three structural levers, each measured. The model's pump fit runs on the extracted core and its drivers fed with the generator's phase timing, without the phase generator. The stress bench ends once the stack has turned on from regulation, the re-enable bench carries the discharge and ends when READY and 3.84 V are both reached, and the rise bench's end window follows the 12 us limit. The phase generator's clock input is gated through idle, so its delay line no longer runs on every CLK edge of a discharge interval. The longest benches start first. No row, bench, corner or fault was dropped.
     - wall time and total CPU of `.ci/run` on a clean clone, recorded in the README with the CPU per bench; open as ci_time in the pending list (design note: Whole-circuit CPU time)
   * - R22
     - The technique has no figure at the drawn core, where the pumped nodes float through the main edge, and the pending edge item chases the timing bench's 2 to 4 ns at the core.
     - moderate
     - Not built yet. The backward charge through each main transfer device per period becomes the figure, with the conventional stage beside it, and the edge rows stay at the driver outputs into the lumped load.
     - open, listed as core_backflow; core_driver_edges stays listed until then
   * - R23
     - cp_pump carried 120 fF on DA and DB and 100 fF on DC and DD for the phase lines along the five stages, which the extracted core already holds, so they were counted twice.
     - minor
     - Only the wiring from the drivers to the core's edge stays, 20 fF on each phase line.
     - whole-circuit benches at tt, slow and fast in the sign-off run
   * - R24
     - README and datasheet named different worst stress devices, the rail charge per fired slot held only early in the rise, no document said that a discharge needs CLK, and the datasheet's plots came from three commits, one of them a schematic run that missed a row.
     - minor
     - Figures and plots are taken from one sign-off run of the current design, the charge per fired slot is given in regulation too, and the datasheet states that DIS acts only while CLK runs.
     - read; plots drawn from the sign-off run's own folder
   * - R25
     - `make tt`, the README's first command, failed on a fresh clone, because the rise bench simulates the drawn core and the target did not build its layout.
     - minor
     - `make tt` builds the layout as well as the netlists and the co-simulation image.
     - `make tt` on a fresh clone with an empty HOME
   * - R26
     - The documents gave the timing bench's turn-off interval and edges as the product's, and one low 30-sample draw as the output sigma.
     - minor
     - Both name their conditions: the lumped load, and runs H and L.
     - read
