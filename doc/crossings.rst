Crossings
=========

The specification's slow corner pairs slow transistors with the lowest supply
and the cold end, and its fast corner pairs fast transistors with the highest
supply and the hot end. The crossings pair them the other way round, and set
the passives against the transistors. Each block's shortest bench runs once
at every crossing, outside CI::

    make crossings

The target runs ``signoff sim`` on ``crossings/crossings.toml`` for ``bias``,
``dac``, ``wake``, ``powerdown`` and the pair's ``iq_phases``, ``lo_iq`` and
``iq_bias`` into ``build/crossings/macro``, and on
``crossings/core.toml`` for ``core`` into ``build/crossings/core``. Both
configurations are the project's own with the four corners of
``crossings/corners.toml`` added, so every row without a corner list of its
own is judged at the crossings as it is at tt, slow and fast.

Corners
-------

Here vdd is the analog supply and vddl the latch and logic supply.

================  =====  ==========  =====  ======  =====  ======
Corner            MOS    res, cap    HBT    Temp    vdd    vddl
================  =====  ==========  =====  ======  =====  ======
ss_cold_high      ss     wcs         wcs    -40 C   3.6 V  1.08 V
ff_hot_low        ff     bcs         bcs    85 C    3.0 V  1.32 V
ss_passives_bcs   ss     bcs         wcs    -40 C   3.6 V  1.08 V
ff_passives_wcs   ff     wcs         bcs    85 C    3.0 V  1.32 V
================  =====  ==========  =====  ======  =====  ======

The reasons for each choice:

- ss_cold_high has the steepest supply ramp (3.6 V in 40 ns) with the largest
  Vbe. The logic supply stays at its low end, so the level shifters are
  undefined for most of the ramp and no power-down switch acts.
- ff_hot_low leaves the least headroom for the tail and the RF pair. The
  logic supply is the fast corner's, so only the analog supply crosses.
- ss_passives_bcs puts the largest Vbe over the smallest IF drop (low R_L),
  which raises the quad's Vce. It is cold at 3.6 V for the same ramp as
  ss_cold_high, and the HBT model follows the transistors.
- ff_passives_wcs puts the largest IF drop (high R_L) over the lowest supply,
  hot, which leaves the least headroom and the lowest gain bandwidth.

Results
-------

All four crossings met every row that applies to them until the pair's LO
buffer was drawn. On its extraction the gain imbalance with -3 dBm of LO
misses its 0.1 dB row at ff_passives_wcs (see Failures). The figures below
are from one run of the whole target, started at 22:23 UTC on 2026-12-25 on
the cells, benches and layout of commit d81c732, whose core has its RF pair
in four unit devices a side. It took 15 minutes of wall time and
77 CPU-minutes with six jobs. In these
runs the Gilbert core is its merged extraction
(``build/extracted/gilbert_core_merged.spice``) and every other block is
its schematic. ``bias`` does not contain the core.

=========================  ============  ==========  ===============  ===============
Figure                     ss_cold_high  ff_hot_low  ss_passives_bcs  ff_passives_wcs
=========================  ============  ==========  ===============  ===============
bias.started               1             1           1                1
bias.pm_deg                180           180         180              180
dac.span_mv                45.36         51.48       49.29            47.65
wake.functional            1             1           1                1
wake.gain_db               15.39         14.97       14.91            15.23
wake.offset_mv             0.734         0.862       0.813            0.778
wake.t_ready_ns            749.6         749.4       749.6            749.4
wake.idda_ma               7.27          9.67        9.56             7.39
wake.vce_ramp_v            1.152         0.795       0.987            0.891
wake.vce_wake_v            1.252         1.124       1.260            1.100
wake.vce_search_v          1.215         1.116       1.240            1.090
wake.vce_burst_v           1.271         1.116       1.242            1.094
wake.vce_shutdown_v        1.215         1.118       1.240            1.092
wake.vce_max_v             1.271         1.124       1.260            1.100
powerdown.idd_ua           0.066         0.242       0.065            0.242
core.gain_db               15.53         15.09       15.02            15.36
iq_core.gain_db            15.50         15.02       15.01            15.17
iq_core.imbalance_db       0.016         0.024       0.009            0.068
iq_core.phase_error_deg    0.62          0.03        0.14             0.49
=========================  ============  ==========  ===============  ===============

The pair's LO buffer, ``bias_q`` and the mirror wires of ``mixer_iq`` have
changed since, and its nominal rows now take the worst over the LO
harmonic's phase. Its benches were rerun at the crossings on the cells of
commit 0f660fe, started at 02:33 UTC on 2026-12-26 (``signoff sim
crossings/crossings.toml iq_phases lo_iq iq_bias`` into
``build/crossings/pair``, four jobs, about 5 minutes). The single mixer's
cells did not change, so its benches were not rerun and the table above
stands for them. Every row is met, but the nominal phase error at
ss_passives_bcs is 0.9994 degree against the 1 degree row, with its worst at
a harmonic phase of 267 degrees. There the bcs passives filter less of the
harmonic (-38.6 dBc at the split, against -39.7 dBc at ss_cold_high).

================================  ============  ==========  ===============  ===============
Figure                            ss_cold_high  ff_hot_low  ss_passives_bcs  ff_passives_wcs
================================  ============  ==========  ===============  ===============
iq_phases.imbalance_db            0.008         0.023       0.004            0.041
iq_phases.phase_error_deg         0.51          0.78        1.00             0.54
same, -3 dBm LO: imbalance_db     0.018         0.045       0.017            0.082
same, -3 dBm LO: phase_error_deg  0.52          0.71        0.82             0.49
lo_iq.return_loss_db              11.42         10.64       10.63            11.44
lo_iq.first_stage_input_v         0.065         0.092       0.090            0.066
lo_iq.quad_drive_vt               15.9          11.2        17.7             9.5
lo_iq.idda_ma                     3.86          5.08        5.07             3.88
lo_iq.vce_max_v                   1.166         1.067       1.199            1.032
iq_bias.started                   1             1           1                1
iq_bias.pm_deg                    180           180         180              180
================================  ============  ==========  ===============  ===============

The pair's LO buffer is now drawn, and every pair bench simulates its
merged extraction. ``iq_phases`` and ``lo_iq`` were rerun at the crossings
on the cells of commit 0f73efd (``signoff sim crossings/crossings.toml
iq_phases lo_iq`` into ``build/crossings/pair_lo``, four jobs, about
7 minutes). ``iq_bias`` holds no LO buffer and was not rerun.

================================  ============  ==========  ===============  ===============
Figure                            ss_cold_high  ff_hot_low  ss_passives_bcs  ff_passives_wcs
================================  ============  ==========  ===============  ===============
iq_phases.imbalance_db            0.012         0.026       0.007            0.055
iq_phases.phase_error_deg         0.50          0.72        0.87             0.42
same, -3 dBm LO: imbalance_db     0.025         0.052       0.019            0.113 (missed)
same, -3 dBm LO: phase_error_deg  0.40          0.65        0.67             0.36
lo_iq.return_loss_db              11.04         10.29       10.27            11.05
lo_iq.first_stage_input_v         0.057         0.082       0.080            0.058
lo_iq.quad_drive_vt               15.4          10.9        17.4             9.1
lo_iq.amplitude_ratio_db          0.14          -0.20       -0.06            0.50
lo_iq.idda_ma                     3.86          5.08        5.07             3.88
lo_iq.vce_max_v                   1.166         1.067       1.199            1.032
================================  ============  ==========  ===============  ===============

The phase error at ss_passives_bcs fell from 0.9994 to 0.87 degree, as at
slow (see the design notes). The return loss at ss_passives_bcs and
ff_hot_low fell to 10.27 and 10.29 dB, against the 10 dB row.

Against the earlier run on the core with one RF device a side (17:36 and
18:31 UTC the same day, commit d7e5114 and the pair's final cells), the
gains moved by at most 0.03 dB, and the I/Q imbalance and phase error are
the same at the precision of the table. The supply ramp's Vce fell from
0.827 to 0.795 V at ff_hot_low and from 1.112 to 0.987 V at
ss_passives_bcs, and the burst's from 1.273 to 1.271 V at ss_cold_high.

The largest Vce of each ``wake`` run was on these devices:

================  ==========================  =========  ========
Corner            Device                      Time       Phase
================  ==========================  =========  ========
ss_cold_high      quad ``xcore.xq_sw1``       1063.2 ns  burst
ff_hot_low        follower ``xlo.xq_ef_n``    370.3 ns   wake
ss_passives_bcs   follower ``xlo.xq_ef_n``    367.4 ns   wake
ff_passives_wcs   follower ``xlo.xq_ef_p``    372.6 ns   wake
================  ==========================  =========  ========

The follower peaks come when the LO buffer is enabled and its bases settle
from the keep-alive level to the running level. ``ss_passives_bcs`` draws
9.56 mA because the rsil core resistor is low there and every bias current
rises with it. The active-current row judges the typical corner only.

Failures
--------

On the drawn LO buffer (the run above), the I/Q gain imbalance with
-3 dBm of LO reads 0.113 dB at ff_passives_wcs, over the pair's 0.1 dB
row, against 0.082 dB with the schematic LO buffer. At 0 dBm that
crossing drives the quads with the least LO of the four (9.1 V_T) and
leaves the I and Q follower outputs furthest apart (0.50 dB), and the
extraction takes the first stage's input there from 66 to 58 mV. With
3 dB less LO the limiters switch less fully still, which is the likely
cause; it was not traced further. The row is listed in
``signoff/pending`` under the crossings' key and is not mended yet.

The first run of ``iq_core`` at the crossings, at 18:26 UTC on the pair's
first LO buffer, read an I/Q gain imbalance of 0.120 dB at ff_passives_wcs,
over the pair's 0.1 dB row (the other crossings read 0.014 to 0.040 dB).
The LO buffer's limiters no longer switched fully there. Its first CML
stage now has 1.2 kohm loads instead of 870 ohm, and the table above is
from the mended cell (see the design notes).

The earlier single-mixer failure follows.

Before the fix, ``wake`` at ss_cold_high read a largest Vce of 1.564 V on the
RF pair at 33.9 ns, during the supply ramp, against the specification's
1.5 V. The RF bias node and its 8 pF of coupling charged through the 6 kohm
leg, so the RF pair's bases lagged vdda by more than 2 V and its emitters
stayed near ground while the quad emitters followed the LO followers up. That
run used the schematic core and the cells of commit 0e7ab29, with the
per-phase Vce measurement already in place::

    signoff sim signoff/mixer.toml wake --corner slow --at vdd=3.6 --samples 0

Its other phases read 1.372 V (wake), 1.217 V (search), 1.279 V (burst) and
1.217 V (shutdown). The fix (pull-ups with keep-alive sinks on the quad
bases, and a follower in the RF bias leg) is described in the design notes.
With it, the same crossing read 1.275 V on the schematic core (burst, quad,
1098.1 ns) and 1.272 V on the extracted core in the table above.
