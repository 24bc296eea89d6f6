spur locked error, first attempt: the detector's flip-flops replaced by sized edge latches
=========================================================================================

What was tried
--------------

The spur bench now reads, in its own closed-loop run, each locked cycle's UP and DN switch windows, the
charge of each output switch and the detector's path skew (UP path delay less DN path delay, each from
its input edge to its switch opening). On the detector of commit a41e9de the skew ran from −48.4 to
+48.5 ps over the eight samples, and the locked error followed it (−39.4 ps where the skew was +48.5 ps,
+57.3 ps where it was −48.4 ps), while the UP and DN windows stayed within 7 ps of each other. Probe runs
of the same sample decks with the detector's inner nodes written out placed the whole spread in the two
kit flip-flops (sky130_fd_sc_hd__dfrtp_4). Their clock-to-q delay was 421 to 488 ps at ss_125C_1v71, and
in the four samples probed their minimum devices put the two sides −39 to +53 ps apart. Between those
samples the input buffers differed by under 1 ps and the output stages by about 4 ps.

Each flip-flop gave way to an edge latch. The input edge sets its side through one stack of 12 um nfets
(clock, arm, reset), a 2 um pair holds it through its own output, and a small arm latch (kit nor2 and
nor3) lets the side be set again only after its input has been low. The reset gate reads the latches'
outputs directly, a sized OAI with an 8 um series pfet pair, so the reset path is three stages long.
The outputs, the pass gates and the drivers of the pump are unchanged.

Figure and run
--------------

Spur bench, commit a324958, extracted core, eight mismatch samples at ss_125C_1v71:
`signoff sim -j 3 signoff/giatank.toml spur --corner ss_125C_1v71 --out build/signoff/spur_c2`.
The detector of commit a41e9de was run the same way (`--out build/signoff/spur_c1`).

==========================  ================  ================
Figure (8 samples)          commit a41e9de    commit a324958
==========================  ================  ================
locked_error_ps             −39.4 to +57.3    +13.5 to +33.1
pfd_path_skew_ps            −48.4 to +48.5    −21.2 to −13.7
lock_up_width_ps            241.6 to 257.3    251.0 to 259.8
lock_dn_width_ps            243.1 to 259.7    256.6 to 264.2
lock_current_mismatch_pct   +0.42 to +2.82    −1.14 to +5.31
spur_dbc                    −106.8 to −92.0   −102.4 to −88.8
==========================  ================  ================

The pump's devices draw other random values in the two columns, because the detector is placed ahead of
the pump in the deck and now holds another number of devices.

What remains
------------

The skew under mismatch fell from a spread of 97 ps to 7.5 ps, but every sample locks 13 to 33 ps late.
A nominal run on the extracted core (outside the project, the samples' band 3 and trim 5) reads a skew
of −14.0 ps, where the pump bench with equal edges reads +9.0 ps at ss_125C_1v71, so about 23 ps is the
detector's response to the bench's two edges (a 50 ps reference against the feedback's 231 to 236 ps
rise). The rest is the pump's balance in lock. Its current mismatch there is +3.2 % at the nominal
point, which the UP side's later opening already takes up, and moves by −4.3 to +2.1 points under
mismatch.
