# Sequencer supply current

The architecture gives the sequencer under 5 uA. The routed sequencer of commit 5a28de9 drew 23.8 uW at the typical library and 1.2 V by OpenSTA's default activity (flow bench), that is 19.8 uA. That activity toggles every net at a fixed rate, while this logic mostly waits, so the flow now takes its activity from a simulation of the routed netlist instead (Sequencer document, Verification). On commit 8de74a3, still without any change to the logic, the simulated activity gave 16.44 uA in regulation and 15.54 uA with both requests low, against 19.83 uA by default activity.

The real activity barely lowered the figure, because nearly all of it was clock energy and not data. Every sg13g2_dfrbpq_1 takes about 54 fJ per CLK period at 1.2 V while its data stands still, so the 27 flip-flops drew 14.7 uW with both requests low, and the clock tree added 3.9 uW. Holding the counters still with enables on their flip-flops would not have helped, because the energy is spent at the clock pin whether the data moves or not.

The fix clocks every flip-flop but the four of the request synchronisers through the kit's clock gate, sg13g2_lgcp_1 (Sequencer document, Clocking and power). The platform lists that cell as one not to use, which only keeps the tools from choosing it, and the flow maps its own OPENROAD_CLKGATE instance onto it when the RTL defines OPENROAD_CLKGATE. The gate closes in regulation and while the pump is off, in states where no gated flip-flop would change, and its enable is decoded from flip-flops only. Two more changes were needed in the flow:

- The stock clock tree put buffers on CLK in front of both the gate and the four synchroniser flip-flops, plus delay buffers that balanced CLK against the gated branch. They toggled in every state and drew more than the flip-flops they served, so the tree is now built below the gate alone, and CLK drives its five clock pins directly.
- Synthesis flattened the gate as clock_gate.latch. Icarus could not match that name in the SDF file, so the simulation kept zero delay on the gate. The hierarchy separator is now an underscore.

On commit 316fb2a the flow gives 2.26 uA in regulation and 1.95 uA with both requests low at the typical library and 1.2 V, with setup and hold slack and violations still met (flow bench). The bench and the reset test still pass on the RTL and on the synthesised netlist (sequencer bench). The outputs of the gated RTL and of its synthesised netlist were also compared with those of the RTL of commit dec1d9c in lockstep, over eight random runs of about 207,000 CLK periods each with random requests, FIRE, IDLE and resets, and again for the RTL with the settling and discharge counts cut to 3 and 5, and they did not differ.

With 114.0 uA for the pump in regulation (regulation bench, sign-off run of commit d138a82) the IP draws about 116 uA against the 200 uA limit. The d_cosim instance draws no supply current, so a whole-circuit supply figure must still add this current.
