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
  ``Rp`` (10 kohm x 25 uA), so ``p1`` sits a fixed ~0.2-0.25 V below ``VDD`` at every corner
  (rppd's spread moves it); Mpc gets the rest of ``|Vgs,p|``.
- ``signoff/cinlna.toml`` adds two project corners, ``ff_hot_lo`` (ff, 1.08 V, 85 C) and
  ``ff_hot_hi`` (ff, 1.32 V, 85 C), where every row is held to its limits.
- The ``p1db`` bench measures the schematic's own input 1 dB point at 4 GHz at every corner,
  these two included, and the project row ``p1db_schematic`` holds it to the specification's
  -22 dBm. ``signoff run`` (``.ci/run`` on a fresh clone at commit 4465980): -14.72 dBm at ff_hot_lo and -14.43 dBm at
  ff_hot_hi, against -14.70 dBm at tt and -16.84 dBm at ss_cold (the worst); ac there: xa 0.554 V
  at 1.08 V, gain 14.73 dB, NF 4.94 dB; the same deck's operating point with p1 printed gives
  p1 = 0.874 V, so Mp has 0.21 V and Mpc 0.32 V at rest. On the schematic the pair does not set the compression at fast and hot.
- The model's P1dB rows (``model`` bench) are not built yet and stay on the pending list; when
  the model comes, its fit runs at these corners too.
