Second review of the plan: cases that held
===========================================

Cases found by reading the plan (architecture.md) against the specification, entered here in
short once a simulation showed that they held for the plan, with what the design does about them
now. The rows named are in ``signoff/ptat_bias.toml`` (the project's own, not locked); the runs are
``signoff sim signoff/ptat_bias.toml BENCH --corner CORNER``.

1. Power-up rows could pass in the wrong state
----------------------------------------------

The settle and startup rows compared Iref only with its own final value, and the check that kick
and fast are low applied only to benches started from design values. A power-up that ended with
fast stuck high, or with the loop resting at a lower current with the kick on, would have passed.

Now each power-up deck runs a reference copy of the whole circuit, on a fixed supply and started
from design values, in the same transient (``benches/inc/reference.spice``). ``benches/post.py``
fails the run unless, at the end, kick and fast are low, vr's and Iref's period averages are
steady, the ripple is within 5 %, and Iref is within 2 % of the reference's. The gap is printed as
``final_vs_steady_pct`` and held by the rows ``settle_state`` and ``startup_state``.

2. The release of fast needs a reference that tracks the target
---------------------------------------------------------------

An absolute threshold made from a long-channel device biased from vdd moves about 2x over
process, temperature and supply while Iref moves by 0.8x to 1.2x; set for one end, fast would
release far from target at the other, or never. This held for the plan: in this kit a single
narrow pfet carries about as much as the core's wide unit, and a diode stack from vdd spans
60 pA to 7 nA over the corners (ad-hoc runs, ss to ff, 0 to 70 C, 1.62 to 1.98 V).

Now fast is released by a replica of the core: five long nfet units with gate vn and source vr
against one with source vss. Both follow exp(vn / n UT); the replica wins while
VR < (n/m) UT ln 5, about 77 % of the core's own target (n/m) UT ln 8, whatever the corner
(blk_startup: 80 % at tt, 79 % at ss_cold, 86 % at ff_hot against blk_core's VR). The kick ends on
a ratio of core currents (a PMOS copy of vgp against an NMOS copy of vn). The crossing ff, 0 C,
1.98 V, low C1 is the row ``settle_ff_cold``.

3. The boosted loop and the stability bench
-------------------------------------------

In the plan the amplifier drives vgp, a weak tail sets the crossover, and a boosted tail during
power-up would push the crossover past the vr pole; the stability bench saw only the unboosted
loop. The design moved away from that topology (doc/design-notes.md): the amplifier now drives
only the gate of a regulated cascode into vd2, so its tail sets a local loop's bandwidth, and the
pull-down on vgp is a fixed, stack-set current that acts only while the kick is on, not a
boosted gm. The boosted state is still a state that power-up passes through, so the deck
``benches/stab_fast.sp`` holds fast high and repeats the stability step; its row is
``stability_fast``.
