# Core preset with uic collapsed the stages

A core development deck, with phases from the bench and not kept in the project, first preset the stage outputs with .ic and ran `tran ... uic`. Nodes without a preset (the pumped and auxiliary nodes, the supply node) started at 0 V, which forward-biased every isolated PWell junction, and the run stopped at 47 ns with "timestep too small" on vdd. With every pumped and auxiliary node preset as well, the run completed but the output fell from 5.9 V to 0.9 V in the first 100 ns, because the first time point was not the preset state.

The benches now preset every stage, pumped and auxiliary node and runs without uic, so the operating point is solved with the presets held and the transient starts from a consistent state. At tt and 1.08 V the unloaded output then settled at 5.98 V.
