# Sequencer: EN back between CLK edges after a short request

Once a falling enable request and a rising discharge request reached EN and DIS through a gate, the extended sequencer bench failed in its first form. Its discharge case raised the request 20 ns after a CLK edge in regulation and dropped it 1 ns later. DIS followed the request down at once and the synchronisers never saw it, so no discharge interval started, EN rose again 21 ns after the CLK edge, and READY returned with no new FIRE cycle. A second form held the request for 2.35 CLK periods. The synchronised request reached the flip-flop behind EN only on the third edge, so EN, the AND of that flip-flop and the raw request, rose again when the request ended, 55 ns after a CLK edge, and fell 45 ns later on the third edge.

Any gate of a flip-flop and an asynchronous request behaves this way, because the flip-flop learns of the request only through the synchroniser. An asynchronous clear of the flip-flops from the request would remove it, at the cost of a reset network driven by logic and a recovery check on every request. That was not taken. A request must hold its level for three CLK periods instead, which the Sequencer document states as a rule of the ports, and the bench's discharge case now holds its request past the third edge. The bench also fails any rise of EN away from a rising CLK edge, and the stress bench holds each enable drop past three CLK edges.
