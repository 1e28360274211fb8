# Made-up limits for doc/datasheet.py's tests.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "linearity"
figure = "pfd.lin_err_pct"
max = 1.0
unit = "%"
about = "the drawn detector's linearity"
