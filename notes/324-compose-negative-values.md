# 324 A list of signs read as zeros

- Seen: trim at tt, first run of the two-sign searches: every search printed "previous sign 0"
  and from the 8th on "upper limit 7 should be 6"; no figure.
- Cause: `compose sg values 1 -1 1 -1 ...` parses "1 -1" as the expression 1-1: seven zeros.
  The check of the previous decision's sign then used `>` inside a `let`, a redirect (notes/182).
- Fix: the sign from the search's index (1 - 2*(i % 2)); gt/eq in the let. Rerun at tt: all 14
  searches with their signs, figures printed.
