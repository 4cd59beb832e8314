# Each block's shortest bench once at the crossings of the corners' ranges, outside CI
# (docs/crossings.md): make -j2 crossings, then make crossings-doc
#   CR_OUT  folder of the runs, their logs and report.md (default build/crossings)
# Every run keeps one ngspice at a time (BENCH_JOBS=1), so -j2 is two simulations at once.
.PHONY: crossings crossings-runs crossings-doc

CR_CONFIG ?= signoff/adpll.toml
CR_LIMITS ?= signoff/adpll.limits.toml
CR_OUT    ?= $(BUILD)/crossings
CR_DEPS    = $(WL_DEPS)

# The runs come from tcl/crossings.tcl plan, which fails on a bench the configuration lacks.
crossings: all
	mkdir -p $(CR_OUT)
	tclsh tcl/crossings.tcl plan $(CR_LIMITS) $(CR_CONFIG) > $(CR_OUT)/runs.txt
	$(MAKE) --no-print-directory crossings-runs CR_RUNS="$$(cat $(CR_OUT)/runs.txt)"
	tclsh tcl/crossings.tcl report $(CR_OUT) $(CR_OUT)/report.md $(CR_LIMITS) $(CR_CONFIG)

crossings-runs: $(patsubst %,$(CR_OUT)/%.log,$(CR_RUNS))

# one run: BENCH_CROSSING, its bench and conditions from tcl/crossings.tcl args
$(CR_OUT)/%.log: $(CR_DEPS)
	$(call SIM_LOG,args=$$(tclsh tcl/crossings.tcl args $* $(CR_LIMITS) $(CR_CONFIG)) || exit 1; \
	  BENCH_JOBS=1 nice -n 10 signoff sim $(CR_CONFIG) $$args,$(CR_OUT)/$*)

# the generated tables into docs/crossings.md, between its results markers
crossings-doc: $(CR_OUT)/report.md
	tclsh tcl/crossings.tcl fill $< docs/crossings.md
