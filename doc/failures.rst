.. ===========================================================================
.. failures.rst  -  Design failures met and their fixes
.. ===========================================================================

Design failures
===============

Each failure below was met in simulation while the first cut was built. The
runs were at the typical corner unless a corner is named.

1 Cross-coupled tail control latched off near the rails
-------------------------------------------------------

With the N tail's series device driven from the P pair's common source and
the P tail's from the N pair's, both tail currents collapsed above 2.85 V of
common mode. Once the P tail was pinched by its own series device, the P
common source floated, the N tail's control fell with it, and the N tail
turned off too. That state was stable.

Fix: a 0.25 uA keeper on each common source (MKN, MKP in sikrail_input)
holds it defined while its tail is pinched, so the opposite control stays
valid. The follower shifts were set so that each series device never pinches
its own tail before the other pair has taken over.

2 Power-down current of 40 uA
-----------------------------

The first power-down pulls drove the follower outputs VB1 and BYN to VSS and
VB2 and BYP to VDD. The followers themselves were still conducting from the
floating common sources, so each pull fought a follower.

Fix: each follower output is now pulled to the rail that turns its own
follower off (VB1 and BYN to VDD, VB2 and BYP to VSS). The op-amp alone then
draws 4.5 pA in power-down at tt and 1.5 nA at ff, 3.6 V, 105 C.

3 Phase margin of 50 degrees after the noise resizing
-----------------------------------------------------

Enlarging the folded-cascode sources and sinks to 350 and 400 um2 for
flicker noise loaded the folding nodes, and the follower's phase margin fell
from 61 to 50 degrees. A larger Miller capacitance alone brought it back
only to 57 degrees, because the right-half-plane zero of the Miller path
stayed.

Fix: an rppd resistor in series with each Miller capacitor (RZP, RZN in
sikrail_output) moves the zero into the left half-plane. At 3.9 kOhm the
margin was 64 degrees at tt but 52 degrees at ff_cold, where the output
pole is lowest against the unity-gain frequency. At 5.5 kOhm the worst
follower margin is 68 degrees at tt and 59 degrees at ff_hot.

4 Input noise of 58.6 nV/rtHz at 0.3 V
--------------------------------------

Near VSS only the P pair runs, and its two 200 um2 devices gave 58% of the
noise, leaving almost no margin at the typical corner and none hot.

Fix: the P pair was doubled to 400 um2 per device at the same length, which
keeps it in weak inversion. The figure fell to 46 nV/rtHz at 0.3 V, and the
gm flatness at tt improved from 6.8% to 6.0% because the P plateau rose
towards the N plateau.

5 Operating point lost in power-down
------------------------------------

The function bench's first operating point returned NaN on every node.
d_cosim's outputs are unknown before the first event, the dac bridges turned
that into VDDD/2, and the level shifters sat half-switched while most of the
op-amp's nodes were high-impedance.

Fix: unknown sequencer outputs now map to 0 V, the macro's off state, and
the two benches that run the sequencer add a 1 TOhm shunt on every node so
that gmin and source stepping converge.

6 Bench tables built from negative values
-----------------------------------------

The first offset deck gathered its values with compose, which read the list
of negative numbers as one arithmetic expression and wrote a single wrong
value. The benches now fill vectors made in the const plot before the loop.

7 Operating point lost at ff_cold
--------------------------------

The loop and noise benches failed at ff_cold with a singular matrix on the
internal nodes of the rppd resistors, after which gmin and source
stepping failed and the transient fallback ran out of time steps.

Fix: every sign-off bench but power-down adds a 1 TOhm shunt on each node
(rshunt), which keeps the operating point defined without loading any node
measurably. The power-down bench is left without it, so that its nanoamp
figure carries no shunt current.

8 Transconductance flatness over supply and corners (open)
----------------------------------------------------------

The P tail's release is referenced to VDD and the N tail's to VSS. Aligned
at 3.3 V, they part at 3.0 V (a hole, 28.8% deviation) and at 3.6 V (a
hump, 19.8%), and by more at the slow and fast corners. The fix named in the
design review (each follower referenced to the opposite rail through a
replica of the opposite tail stack) is not built in the first cut, so the
row is listed in signoff/pending.

A first attempt at the fix was run at tt with the gm bench and not kept. The
N tail's follower MF1 was replaced by a transfer of the P headroom to VSS: a
PMOS follower from SP drove a 500 kOhm rhigh resistor from VDD, and its
current, mirrored into a second 500 kOhm resistor at VB1 against a fixed
current, set VB1 = K - (VDD - SP). The N release then follows VDD by
construction, but the unity transfer made the N ramp steeper than the P
ramp (1.35 to 2.4 V against 0.9 to 2.4 V), and the best deviation found over
the fixed current and the M3N width was 17.2 % at tt, against 5.1 % with
the follower. The follower's body effect had been giving the N ramp a slope
of about 0.8, which matched the P ramp.

9 Function levels of 6 us unsettled at gain 8, ss_hot
-----------------------------------------------------

The function bench's levels were shortened from 10 to 6 us to save CI time.
At tt the gain error stayed at 0.149 % (0.142 % with 10 us levels), and at
ss_cold it read 0.093 %. At ss_hot the run read 100 %, because the level
after the change from gain 1 to gain 8 (OUT from 0.3 to 2.4 V) still moved
by 4.7 mV within its 2 us window, against 3.0 mV allowed. With the unity-gain
frequency at 1.33 MHz there, gain 8 settles with a time constant near
0.6 us, so 3.6 us after the tap change is too early.

Fix: the gain-8 levels last 8 us and the others 6 us, 106 us of transient in
place of 152 us. Every level at ss_hot then moves by 81 uV at most within
its window, and the gain error reads 0.240 % there and 0.142 % at tt. The
tt run takes 601 s, against 845 s with 10 us levels.
