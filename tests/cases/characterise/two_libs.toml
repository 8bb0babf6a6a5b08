kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
res = "typ"
cap = "typ"
lib = ["build/lib/a.lib", "build/lib/b.lib"]
