S21 ripple, attempt 2: lossy output pads
========================================

Change: 13 ohm of rppd under each of the four output tap pads, which takes the peaking off
near the Bragg frequency.

Run: sparam bench on the whole core's extraction at the five corners.

Result: 0.98 dB at ss_hot and 1.06 dB at ff_cold; the least mu over the corners went from
1.04 to 2.5. The row stayed unmet at ff_cold.
