Design review
=============

This table collects the cases found against the plan, with what covers each. The nine findings of the plan's first review enter with the sizing script. The cases below came from a second reading of the plan and the specification, in which nothing was simulated. Each was checked against the plan's own figures and, where the part exists, against the primitives' runs. Where the part a case concerns is not built yet, the case stands as a ``tests:`` row of ``signoff/pending`` and its rule is written here for the part that will carry it.

.. list-table::
   :header-rows: 1

   * - case
     - failing case
     - rule for the part
     - covered by
   * - dc bench reads the capacitor ratio
     - At -20 C the bulk of a divider is fed through R_MOS of 21.9 TOhm each (``rmos`` bench, tt -20 C, extracted) against 1.5 pF of C_B, so its time constant is about 12 s. A 40 ms step only sees the equal C_B units. The case estimates that an R_MOS conducting 30 % less on one input moves the settled LP gain to -2.8 dB, which such a step reads within 0.5 dB of 0 dB. On the extracted three-input pfet pair a 10 mV step on one input gives a bulk gain after 40 ms of 0.251 at tt, 0.296 at ss and 0.303 at -20 C, while the settled gain is 0.142, 0.031 and 0.217 (``settling`` and ``divider`` benches, ``signoff sim signoff/primitives.toml settling`` of 2026-12-24). Only ff and 85 C settle within 40 ms.
     - The dc bench holds each step until the bulk nodes and VO2 have settled at that corner and fails while VO2 still drifts at the end. The DC gain under mismatch is taken the same way.
     - ``tests:review2_dc_settling`` (dc bench not built)
   * - loop around node Z
     - Z carries only about 0.5 pF, and DDTA4 closes a loop from Z through its MI-DDA and ON1. At ISET sqrt(10) gm4 is 79 nS, so gm4/C_Z is 158 krad/s, and a second stage of 40 nA into 10 pF on VO1 (100 krad/s) oscillates while the DDA's own phase margin row passes. VO2 stays clean, and the tune and cm benches are AC only.
     - Node Z gets its own capacitor (about 2 pF), and the DDTA configuration gets a phase margin row for the Z loop at ISET sqrt(10) with 10 pF on VO1, with a transient that checks VO1.
     - ``tests:review2_z_loop`` (biquad not built)
   * - brown-out trip depends on the ramp
     - A three-input divider biased through R_MOS passes 1/3 of a fast change but only about 0.1 of a slow one when cold, so a threshold set for a fast dip at 0.43 V lets a slow sag reach 0.27 V, and one set for the slow sag trips a fast dip at 0.479 V.
     - The detector divides VDD with a stack of equal diode-connected devices that drives the bulk directly, without R_MOS, and its trip bench measures both trip points with a fast ramp and with settled DC steps.
     - ``tests:review2_bod_ramp`` (detector not built)
   * - dynamic range past clipping
     - Scaling HD3 as A squared from 0.02 % at 50 mV peak gives 1 % at 354 mV peak, 707 mVpp from a 0.5 V rail, and 51 dB against 0.7 mV rms of noise, while even a rail-to-rail sine would give 48 dB.
     - The upper window runs at the claimed amplitude, and that amplitude counts only where the THD measured there, with all harmonics, is at most 1 %.
     - ``tests:review2_dr_clipping`` (dr bench not built)
   * - ring rule against the floorplan
     - The area budget puts the DDTA transistors under the C1 and C2 array, whose ring then encloses their wells and rings, which a rule that wants each ring to enclose nothing else fails. Moving them out leaves about 0.018 mm2 of the 0.1 mm2 for four DDTAs.
     - An array's ring may also enclose cells that lie under the array and carry their own rings. The fixed-gap test and one separate ring for each array and pair stay.
     - The rule is built: ``rules/guard_rings.tcl`` with the cases nested_ok_a, nested_ok_b and nested_pair_noring of ``tests/cases/rings``. ``tests:review2_ring_floorplan`` stands for the biquad layout, not built.

Two figures of the plan did not hold in the primitives' runs. A pfet R_MOS pair of 0.42/2 measures 1.67 GOhm at tt 85 C, not 8.9 GOhm, so the DDTA's R_MOS is two pairs of 0.42/4 (7.50 GOhm there). The bulk settles in seconds rather than 0.25 s at -20 C, as the first case shows, which the start-up bench must allow for.
