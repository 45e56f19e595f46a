kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "a"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "b"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "c"
process = "ff"
vdd = 1.32
temp = -40

[[bench]]
name = "one"
deck = "tests/cases/budget/decks/one.sp"

[[bench]]
name = "two"
deck = "tests/cases/budget/decks/two.sp"

[[bench]]
name = "three"
deck = "tests/cases/budget/decks/three.sp"

[[spec]]
name = "r1"
figure = "one.x"
min = 1

[[spec]]
name = "r2"
figure = "one.y"
max = 2
corners = ["a"]
reason = "only typical"

[[spec]]
name = "r3"
figure = "two.z"
min = 0.5
corners = ["a", "b"]  # hot and typical
reason = "only two"
at = {temp = [-40, 125]}

[[fault]]
name = "f1"
patch = "tests/faults/f1.patch"
fails = "spec:r3"

[[fault]]
name = "f2"
patch = "tests/faults/f2.patch"
fails = "logic"
