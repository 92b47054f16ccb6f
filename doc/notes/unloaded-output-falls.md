# Unloaded output falls at tt and fast

The unloaded bench presets VOUT to 4.0 V with the stage nodes spaced to match, holds FIRE high so that every slot fires, and has no load and no divider. In the first whole sign-off run at 1.08 V the output rose to 5.92 V at slow, but fell to 3.74 V at tt and 3.58 V at fast by the end of the 6 us run, while the rise bench from 0 V reached regulation at tt in 5.3 us with every slot firing. The same fall at tt and fast appeared in an earlier run with trap integration, so it is not an artefact of the integration method.

The cause has not been found yet. The preset itself (branch nodes at their stage inputs, auxiliary nodes at their stage outputs) and the settling count, which can let the first slots fire before VRAIL has settled, are the first suspects, because the rise bench starts from rest and does not show the loss. The unloaded and unloaded_delivery rows stay on the pending list until the cause is fixed.
