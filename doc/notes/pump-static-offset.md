# Static phase offset of 52 ps

The first settling run of the loop at tt held div 52 ps behind ref in lock, against the 50 ps of
lock_typical. Holding the pump's output at 0.55 V with ref and div aligned showed a net charge
of -41.6 fC a reference cycle, which the loop can only cancel with an UP pulse 52 ps longer than
the DOWN pulse.

Cause, in two parts:
- dnb left the kit flip-flop's Q_N about 40 ps before dn left Q. The dummy-side sink switch
  opened before the output-side switch closed, so ncas floated and the sink current pulled it
  down. When the output switch closed, out paid that charge back (about 34 fC).
- The unity-gain amplifier that holds the dummy node ran on 25 µA tails, so it left the dummy
  40 to 55 mV below out while it absorbed the up-down current difference, and every switch-over
  shared that step with the cascode nodes.

Fix: dn is now the single-stage inverse of Q_N and dnb that of Q, so the output-side switch
closes first, and the amplifier's tails are 200 µA each. The net charge at zero phase error fell
to -9.6 fC (about 12 ps of static offset), from a hand run of pfd and cp at tt with the output held
at 0.55 V.
