Calls one group behind their data at the 1:2 outputs
====================================================

The phase call of group n leaves the window comparator on the pair 3 edge of the next
group, and the call's CML 1:2 demux captures it at 500 ps plus the ÷2 delay after group
n's pair 0 edge. The data of group n are captured at 250 ps plus the same delay. All five
1:2 demuxes release their words on the same rising ÷2 edge, so the word that holds the
data of groups n and n+1 holds the calls of groups n-1 and n.

The lane runs show exactly that. In a tt lane run made before the realign latches moved
to pair 2, the ÷2 edge came 55 ps after pair 0's crossing. Read midway through each word,
y00 to y31 matched the sampler outputs of groups h-2 and h-1 (176 of 176 bits, against
84 to 94 at any other lag), and y40 and y41 matched the comparator output of groups h-3
and h-2 (44 of 44, against 34 to 37 at any other lag), where h is the group whose pair 0
edge the ÷2 edge follows. The lane bench reads the calls with that map and checks each
against the vote rule on its own group. The tt lane at the codes from the logic
(rotator code 245), after the realign move, found 0 calls against the rule in 40 groups
with the same map.

rx_slice hangs y40 on the even VOTE outputs and y41 on the odd ones. With the words above,
VOTE[k] of a frame carries the call of group k-1, and VOTE[0] the call of the previous
frame's group 15, while DATA[4k] carries D0 of group k. The clock-recovery sum does not
depend on this, but the frame does not yet match the rule that VOTE[k] is the call of
group k. Swapping the two call streams in rx_slice would make VOTE[0] to VOTE[14] exact
and leave VOTE[15] one frame late. An exact frame needs the calls one slot earlier or the
data one slot later, which is a change to the phase decision or the demux timing.
