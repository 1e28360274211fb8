# Made-up limits for doc/datasheet.py's tests (tests/test_datasheet.py), not the project's.
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "fosc_high"
figure = "model.fosc_high_ghz"
min = 3.54
unit = "GHz"
about = "highest output frequency"

[[spec]]
name = "relock"
figure = "model.relock_us"
max = 4.0
unit = "us"
about = "relock after a word step"

[[spec]]
name = "cold_start"
figure = "model.cold_start_us"
max = 20.0
unit = "us"
about = "reset released to lock flag"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 2.5
unit = "ps"
about = "integrated rms jitter"

[[spec]]
name = "lock"
figure = "loop.lock_drift_deg"
max = 5.0
unit = "deg"
about = "drift over ten cycles on transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed checks of the logic bench"
