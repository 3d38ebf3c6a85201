Input noise against the 8 nV/rtHz stretch row
==============================================

The first release gave 44.0, 42.1 and 46.5 nV/rtHz at 1 MHz at tt,
ss_cold and ff_hot on the extracted core, 85 % of it from the feedback
amplifier: the five-copy tail reference and its diode, the replica follower
and sink, the feedback tail. Noise anywhere on FBO reaches the input divided
only by 1 + 2T, about 5.3, and noise on FS or RP with a gain near 1. The
attempts below were made in turn. Figures are input-referred at 1 MHz at tt
from the noise bench (``signoff sim signoff/rusty_splitter.toml noise``)
unless a scratch run is named.

1 Attempts
----------

The table gives each attempt with its figure and what then set the noise.

=== ============================================ ============ =====================================================
No. Change                                       Noise        Largest contributors afterwards
=== ============================================ ============ =====================================================
1   Tail referenced to the reference midpoint    33.6         replica follower M7 17.8, main pair IN device 12.7,
    through a regulated copy of RF (schematic)                replica sink 11.9, feedback pair 8.4 each
2   IN device at eight times the area and the    29.1         VBP leg of bias_mirror 19.0, feedback pair 8.6 and
    replica chain behind a 13 us filter on RP                 8.4, IN device 6.7
    (schematic)
3   VBP filtered at the SRC follower's source    30.0         VBN reference of bias_mirror 19.2, feedback pair
    after CAL_DONE (schematic)                                8.6 and 8.4, IN device 6.7, main tail 5.6
4   VBN filtered at the main tail after CAL_DONE 22.1         feedback pair 8.6 and 8.4, IN device 6.7, main tail
    (1.9 MOhm, 10 pF; scratch .noise run of the               5.5, X level-shift sinks 5.1
    core, not adopted)
5   Feedback pair at twice the current with four 30.6 from    feedback pair 5.0 each
    times the area, RF of 4 kOhm (scratch .noise 32.1
    run, not adopted)
=== ============================================ ============ =====================================================

Attempt 4 was not adopted because its 10 pF load on VBN, which the bias
mirror's 20 uA must slew at power-up, puts the start-up row (1 us) at risk
at ff_hot, and because it adds about 3000 um2. Attempt 5 costs 16 % of the
bandwidth and 0.26 mW. The sign-off run gives the adopted design's figures
in the datasheet (section 8).

2 What sets the noise
---------------------

Once the replica chain is filtered, the bias noise that it used to cancel is
no longer cancelled. The main tail's current follows VBN, and the tail
loop turns any tail current noise into a differential input, as it does the
pair's square-law term (core-hd2), so the bench current's reference diode
and RVBN reach the input with a gain near 2. The feedback pair's own noise
(thermal and flicker of 80/0.5 devices at 73 uA) and the IN device's thermal
noise follow. Reaching 8 nV/rtHz would need the bias mirror's VBN quiet at
1 MHz (a larger filter capacitor, with its start-up cost), the feedback pair
at several times its current for the same gain, and the pair at a higher gm
for its current, which the power row and the bandwidth row do not leave
room for in this release.
