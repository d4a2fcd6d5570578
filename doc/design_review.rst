Design review
=============

The result of the design review of sabreadpath's plan: findings DR1 to DR9 on its first version,
DR10 to DR14 on its revision 2, the four cases met while the first cut was built (C1 to C4), and
the findings of a reading of each bench against its row on the first cut (B1 to B8). Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it, with what that run printed.

Severity: *serious* (a row of the specification fails, or a figure is not what it claims),
*major* (a row fails at some corners or a margin is gone), *minor* (a figure or bench detail).

Runs are named as follows. "CI" is the sign-off inside ``.ci/run`` on a clean clone
(``signoff run signoff/sabreadpath.toml`` and ``signoff run signoff/sa_core.toml``) of the commit
named in the README's Results section; its figures are @@KIND. "sim BENCH CORNER" is
``signoff sim signoff/sabreadpath.toml BENCH --corner CORNER --samples 0`` on the same commit,
nominal devices. "scratch" is a deck of sa_core alone outside the project, run once, named in the
note it comes from. Open items stand in ``signoff/pending``, which CI prints; design failures met
on the way are in ``notes/``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
@@ROWS
