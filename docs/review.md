# Review table

Each finding of the plan's design review (R1 to R9, "Design review of the plan") and each case of the second
review (issue "Cases from a second review of the plan", cases 1 to 4), with the test or run that covers it, its
result and its state. The issue asked for the cases in a file doc/design_review.rst; the project keeps one
review table, this one, so they are entered here, each in our own words.

Runs: "CI run" is `signoff run signoff/sharloop.toml` as `.ci/run` runs it (its figures are in the README's
table of results); a bench named with a corner is `signoff sim signoff/sharloop.toml BENCH --corner C
--samples 0` on the same sources. States: **met** (the test ran and holds), **open** (the test ran and misses;
listed in signoff/pending), **partial** (part of the test is built), **not built** (listed in signoff/pending).

| finding | test or run | result | state |
|---|---|---|---|
@ROWS@
