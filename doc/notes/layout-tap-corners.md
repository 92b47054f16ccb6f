# Pump core layout: tap ring corners

The tap rings of the core are four strips drawn on the ring's centre lines. The first script ended each strip's Metal1 on the centre line of the strip that crosses it, which leaves a 0.08 um step at every outer corner, and the kit's deck gave 122 Metal1 width errors (M1.a) there. Each strip's Metal1 now runs half its width beyond both ends, as the kit's own guard-ring generator draws it.
