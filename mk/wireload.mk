# Margins with the wire load doubled: every bench at every corner its rows need, at cw = 0.3 fF,
# against a whole run at the corners' 0.15 fF (docs/wireload.md): make -j8 wireload
#   WL_BASE  folder of that whole `signoff run` (default build/signoff/adpll)
#   WL_OUT   folder of the runs and of report.md (default build/wireload)
.PHONY: wireload wireload-runs wireload-doc

WL_CONFIG ?= signoff/adpll.toml
WL_LIMITS ?= signoff/adpll.limits.toml
WL_BASE   ?= $(BUILD)/signoff/adpll
WL_OUT    ?= $(BUILD)/wireload
# twice the corners' cw; tcl/wireload.tcl checks every run's values against twice its corner's
WL_CW     := 0.3e-15
# a run older than any of these is made again (the report scripts make no run)
WL_DEPS   := $(WL_CONFIG) $(WL_LIMITS) $(wildcard spice/*.sp bench/*.tcl bench/logic/*.sv model/* \
  rtl/*.sv rtl/cosim/*.sv) $(filter-out tcl/wireload.tcl tcl/crossings.tcl,$(wildcard tcl/*.tcl))

# The runs come from the rows (tcl/wireload.tcl plan), which fails on a row whose bench the
# configuration lacks; the whole run is checked first, so that hours of runs do not end unread.
wireload: all
	@test -f $(WL_BASE)/report.json || { echo "wireload: $(WL_BASE)/report.json is missing: a whole signoff run at the corners' cw comes first" >&2; exit 1; }
	mkdir -p $(WL_OUT)
	tclsh tcl/wireload.tcl plan $(WL_LIMITS) $(WL_CONFIG) > $(WL_OUT)/runs.txt
	$(MAKE) --no-print-directory wireload-runs WL_RUNS="$$(cat $(WL_OUT)/runs.txt)"
	tclsh tcl/wireload.tcl report $(WL_BASE) $(WL_OUT) $(WL_OUT)/report.md $(WL_LIMITS) $(WL_CONFIG)

wireload-runs: $(patsubst %,$(WL_OUT)/%.log,$(WL_RUNS))

# One `signoff sim` run into the target's log: $(1) the command before its folder, $(2) the
# folder; signoff's printout and its exit code go to the log (a missed row exits 1 and is a
# result too), written whole or not at all.
define SIM_LOG
	@mkdir -p $(@D)
	$(1) -j 1 --out $(2) > $@.part 2>&1; echo "exit $$?" >> $@.part; mv $@.part $@
endef

# one run: BENCH_CORNER, niced to yield to any other work, one simulation at a time
$(WL_OUT)/%.log: $(WL_DEPS)
	$(call SIM_LOG,nice -n 19 signoff sim $(WL_CONFIG) $(patsubst %_$(lastword $(subst _, ,$*)),%,$*) \
	  --corner $(lastword $(subst _, ,$*)) --at cw=$(WL_CW),$(WL_OUT)/$*)

# the generated table into docs/wireload.md, between its results markers
wireload-doc: $(WL_OUT)/report.md
	tclsh tcl/wireload.tcl fill $< docs/wireload.md
