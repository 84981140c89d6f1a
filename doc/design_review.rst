Design review: cases from a second review of the plan
=====================================================

A second review of the plan raised two cases, found by reading the plan and
the specification. Both held for the plan as written. They are entered here
in short; the table "Second review of the plan" in the project's review
table (Review findings and what covers them, under ``docs/``) names what was
run for each and where it stands.

1. Side edges of the array
--------------------------

The plan checked abutment with a tile of two columns. Columns are mirrored
in x, so an array has two kinds of side edge, BL against BL and BLB against
BLB, and a tile of two columns holds only one of them; the column of 16 has
no side neighbour at all. A shape that sits just inside one side edge of the
cell can then pass every check of the lone cell, the column and the tile and
still break the spacing rules in any array of three or more columns.

For our cell this held: a three by three tile, mirrored as in an array,
showed implant spacing faults across both kinds of side edge and further
faults across the top and bottom edges, none of which the lone cell shows.
The generator was changed at the cause, and the three by three tile took the
place of the two by two tile among the cells that sign-off checks.

2. Read current and write trip of one side only in the study
------------------------------------------------------------

The plan's study runs one DC sweep per deck, which leaves each instance in
one stored state. Only the bitline on the "0" side then carries read current,
so a cell with one weak pass gate can pass on the side that is measured and
fail on the other. The write trip as planned takes its two sides from two
instances, which in the study would draw different mismatch, so the figure
would belong to no single cell.

The study is not built yet. Its pending row carries the rule it must follow:
each drawn instance is swept in both stored states on the same netlist
instance with its mismatch unchanged, and the lower read current and the
lower write trip are kept.
