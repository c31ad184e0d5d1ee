# Meanta trim devices
#
# Every device follows the full-scale law of the trim mirror with its own
# reference current (iref_ua). A device with `code` must program that code.
# A device with `error` must fail with a message containing that text, and
# must never be programmed.
#
# Optional faults:
#   gain        reading scale factor
#   tau_ms      settling time constant after power-up and every apply
#   bad_at      measurement number (from 1) whose reading is replaced by
#               `reading`, or by nothing when missing = true
#   drift_from  measurement number from which readings are scaled by `drift`

# Known answer
[[device]]
name = "nominal"
iref_ua = 1.00
code = 12
applied = [16, 8, 12, 14, 13, 12, 13, 12]

[[device]]
name = "settling_17ms"
iref_ua = 1.00
tau_ms = 17.0
code = 12

# Bad readings
[[device]]
name = "reading_missing"
iref_ua = 1.00
bad_at = 1
missing = true
error = "missing"

[[device]]
name = "reading_nan"
iref_ua = 1.00
bad_at = 3
reading = nan
error = "not finite"

[[device]]
name = "reading_overload"
iref_ua = 1.00
bad_at = 6
reading = 9.9e37
error = "outside 4 to 14 uA"

[[device]]
name = "reading_zero"
iref_ua = 1.00
bad_at = 8
reading = 0.0
error = "outside 4 to 14 uA"

[[device]]
name = "reading_garbled"
iref_ua = 1.00
bad_at = 2
reading = "+8.0O4E-06"
error = "not a number"

[[device]]
name = "reading_ten_times"
iref_ua = 1.00
gain = 10.0
error = "outside 4 to 14 uA"

[[device]]
name = "reading_tenth"
iref_ua = 1.00
gain = 0.1
error = "outside 4 to 14 uA"

# Reference out of trim range
[[device]]
name = "iref_plus_25pct"
iref_ua = 1.25
error = "code 0 reads above target"

[[device]]
name = "iref_minus_25pct"
iref_ua = 0.75
error = "code 31 reads below target"

# Drift before programming
[[device]]
name = "remeasure_drift"
iref_ua = 1.00
drift_from = 8
drift = 1.02
error = "re-measure"
