# Settling run that slipped cycles

With the logic releasing the loop, a settling run at tt (first-cut cells) whose divider started
2 ns late slipped cycles for 2 µs: vctrl fell to 0.05 V and the phase error ran past -10 ns before
the loop pulled in, and the run ended 96 ps off.

Cause: the logic releases preset and enables the detector on a reference edge, a little after it.
The late divider edge then reaches the detector before the next reference edge, so the first pump
pulse lasts 14 ns and has the wrong sign. The earlier bench released the loop at a fixed time and
started with the divider early, so it never met this.

Fix: the phase step is the divider 2 ns early (`--step`, default -2 ns). The first edge after the
release is then the divider's, and the reference follows it 2 ns later, as the loop model's step
run does. Note that the lock flag rose during the slip, because lockdet's sample was still tied
low in that deck. Lock on counts alone cannot see a slow slip.

This fix only kept the bench away from the fault. The same release slipped a cycle at slow and
fast with the divider 2 ns late, and the divider is now held by preset and restarted at the release
(note 'Loop release with the divider at any phase'). `--step` now counts from the reference edge
one period after the release.
