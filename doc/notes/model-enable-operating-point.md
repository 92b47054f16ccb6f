# Model bench: enable deck at fast and 1.08 V

The model bench's enable deck runs the whole pump idle on its loaded output, raises EN and stops at the first main phase. In the sign-off run of commit 6755860 it stopped at its first time point at fast and 1.08 V, so every figure of that run was missing and the rows model_vout_avg and model_yield were not measured there.

The deck holds only the rail at 1.0 V through the operating point. With the phase generator's clock gate in idle, the operating point at fast and 1.08 V settled with RUN2, GA and READY high and IDLE low while EN was low, a slot running with no request. DA was at the rail at time zero, so the deck's stop condition on DA met at once. The other corners and supplies settled idle.

The deck now also holds RUN, RUN2, GA and GB low through the operating point, the generator's legal idle state, as the preset of the other benches does for GA and GB. The operating point at fast and 1.08 V then has IDLE high, GA low and DA at 31 uV.
