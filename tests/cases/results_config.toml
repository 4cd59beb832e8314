# A configuration of the project's form: it includes the limits and adds a bench and a row.
include = "tests/cases/results_limits.toml"

[[bench]]
name = "clocking"
command = "tclsh bench/clocking.tcl"
minutes = 30

[[spec]]
name = "clocking_count_errors"
figure = "clocking.count_errors"
max = 0
stretch = true
about = "count errors of the integer counter"

[[goal]]
figure = "spec.clocking_count_errors"
max = 0
