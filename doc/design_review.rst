Design review: cases held for the plan
======================================

Cases from the second review of the plan (issue 4) that held, in short, with where the project
now answers each. The first review's findings F1-F12 are in the architecture's design review and
in ``docs/review.md``.

Case 1: the PMOS half of the aux pair at fast and hot
-----------------------------------------------------

*Held for the plan.* The aux pair's drain node sits at ``xa = VDD - |Vgs,p|`` (Rf makes Mp a
diode at DC), so Mp and its cascode Mpc share only ``|Vgs,p|`` whatever the supply. That is
smallest at fast process and 85 C, a condition that no locked corner runs (the only fast corner
is at -40 C), and the upward swing of ``xa`` near compression eats into it.

What the project does:

- ``lna_bias`` fixes Mp's share: ``vbpc`` comes from a replica of one Mpc finger under
  ``Rp`` (10 kohm x 25 uA), so ``p1 = VDD - 0.25 V`` at every corner; Mpc gets
  ``|Vgs,p| - 0.25 V``.
- ``signoff/cinlna.toml`` adds two project corners, ``ff_hot_lo`` (ff, 1.08 V, 85 C) and
  ``ff_hot_hi`` (ff, 1.32 V, 85 C), where every row is held to its limits.
- The ``p1db`` bench measures the schematic's own input 1 dB point at 4 GHz at every corner,
  these two included; the model's P1dB rows (``model`` bench) are not built yet and stay on
  the pending list.
