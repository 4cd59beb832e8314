# logic, its d_cosim wrappers and the loop model's Verilog-A DCO
# presets named by a top's parameters go to iverilog as -P<top>.NAME=value
.PHONY: rtl model test-rtl

RTL_PRESETS ?= model/params.txt
RTL_BUILD   ?= $(BUILD)/rtl
RTL_CORE    := $(sort $(wildcard rtl/*.sv))
RTL_COSIM   := rtl/cosim/adpll_cosim.sv
RTL_MODEL   := model/tdc_behav.sv model/loop_behav_cosim.sv
RTL_LOGIC_KEYS := FCW BAND ACQ TRK K_CF OFF_C0P0 OFF_C0P1 OFF_C1P0 OFF_C1P1 OFF_C2P0 OFF_C2P1 \
  OFF_C3P0 OFF_C3P1 OFF_C4P0 OFF_C4P1 OFF_R0 T_REF_DELTA K_DCO_HZ F_REF_HZ ALPHA RHO GEAR_MAX \
  GEAR_THR_UI LOCK_THR_UI LOL_THR_UI START_CYC FINE_EN
RTL_TDC_KEYS := T_S DELTA M_FAST TDC_OFF_C0P0 TDC_OFF_C0P1 TDC_OFF_C1P0 TDC_OFF_C1P1 TDC_OFF_C2P0 TDC_OFF_C2P1 \
  TDC_OFF_C3P0 TDC_OFF_C3P1 TDC_OFF_C4P0 TDC_OFF_C4P1 TDC_OFF_R0 T_START T_RT T_SU T_LAG
RTL_TESTS   := $(sort $(wildcard tests/rtl/tb_*.sv))
# the logic bench's DCO (period model), for the closed-loop tests
RTL_PLANT   := bench/logic/dco_model.sv
# preset files whose values must convert into the registers (design review L9)
RTL_PRESET_FILES := $(sort $(wildcard bench/loop_*.txt)) model/params.txt
RTL_TCLTESTS := $(sort $(wildcard tests/rtl/*.test))

# awk program: -P flags for top $$1 from the keys $$2 (file $$3, default RTL_PRESETS); fails on a
# line that is not NAME = number.
define rtl_pflags
awk -v top='$(1)' -v keys='$(2)' 'BEGIN { n = split(keys, k, " "); for (i = 1; i <= n; i++) want[k[i]] = 1 } \
  { sub(/#.*/, "") } /^[ \t]*$$/ { next } \
  !/^[ \t]*[A-Z][A-Z0-9_]*[ \t]*=[ \t]*[-+0-9.eE]+[ \t]*$$/ { print FILENAME ":" NR ": not NAME = number: " $$0 > "/dev/stderr"; bad = 1; next } \
  { split($$0, a, "="); gsub(/[ \t]/, "", a[1]); gsub(/[ \t]/, "", a[2]); if (a[1] in want) printf "-P%s.%s=%s ", top, a[1], a[2] } \
  END { exit bad }' $(if $(3),$(3),$(RTL_PRESETS))
endef

rtl: $(RTL_BUILD)/adpll_cosim.vvp $(RTL_BUILD)/loop_behav.vvp

$(RTL_BUILD)/adpll_cosim.vvp: $(RTL_CORE) $(RTL_COSIM) $(RTL_PRESETS)
	mkdir -p $(dir $@)
	flags=$$($(call rtl_pflags,adpll_cosim,$(RTL_LOGIC_KEYS))) && \
	  iverilog -g2012 $$flags -s adpll_cosim -o $@ $(RTL_CORE) $(RTL_COSIM)

$(RTL_BUILD)/loop_behav.vvp: $(RTL_CORE) $(RTL_COSIM) $(RTL_MODEL) $(RTL_PRESETS)
	mkdir -p $(dir $@)
	flags=$$($(call rtl_pflags,loop_behav_cosim,$(RTL_LOGIC_KEYS) $(RTL_TDC_KEYS))) && \
	  iverilog -g2012 $$flags -s loop_behav_cosim -o $@ $(RTL_CORE) $(RTL_COSIM) $(RTL_MODEL)

model: $(BUILD)/osdi/dco.osdi

$(BUILD)/osdi/dco.osdi: model/dco.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# Each test bench prints "PASS <name>" or "FAIL <name> ..." lines and ends with "DONE"; it runs
# in the tests' folder, where any file it writes stays;
# a bench that does not build, does not finish or prints no PASS counts as a failure.
# Every preset file must build the wrapper; values that do not fit a register must stop it.
# The tcltest files of tests/rtl/ (the loop model bench's procedures) count their tests.
test-rtl:
	@mkdir -p $(BUILD)/rtl/tests; pass=0; fail=0; \
	for tb in $(RTL_TESTS); do \
	  name=$$(basename $$tb .sv); out=$(BUILD)/rtl/tests/$$name; \
	  if ! iverilog -g2012 -s $$name -o $$out.vvp $(RTL_CORE) $(RTL_COSIM) $(RTL_MODEL) $(RTL_PLANT) $$tb > $$out.build 2>&1; then \
	    echo "FAIL $$name: does not build (see $$out.build)"; fail=$$((fail+1)); continue; fi; \
	  (cd $(BUILD)/rtl/tests && timeout 120 vvp -n $$name.vvp) > $$out.log 2>&1; \
	  p=$$(grep -c '^PASS ' $$out.log); f=$$(grep -c '^FAIL ' $$out.log); \
	  grep '^FAIL ' $$out.log; \
	  if ! grep -q '^DONE' $$out.log || [ $$p -eq 0 ]; then echo "FAIL $$name: did not finish or passed nothing (see $$out.log)"; f=$$((f+1)); fi; \
	  pass=$$((pass+p)); fail=$$((fail+f)); \
	done; \
	for t in $(RTL_TCLTESTS); do \
	  out=$(BUILD)/rtl/tests/$$(basename $$t).log; timeout 120 tclsh $$t > $$out 2>&1; \
	  sum=$$(grep -E 'Total[[:space:]]+[0-9]+[[:space:]]+Passed' $$out | tail -1); \
	  if [ -z "$$sum" ]; then echo "FAIL $$t: no summary (see $$out)"; fail=$$((fail+1)); continue; fi; \
	  p=$$(echo "$$sum" | awk '{for(i=1;i<NF;i++) if($$i=="Passed") print $$(i+1)}'); \
	  f=$$(echo "$$sum" | awk '{for(i=1;i<NF;i++) if($$i=="Failed") print $$(i+1)}'); \
	  [ "$$f" -gt 0 ] && grep '^==== .* FAILED' $$out; \
	  pass=$$((pass+p)); fail=$$((fail+f)); \
	done; \
	for f in $(RTL_PRESET_FILES); do \
	  if flags=$$($(call rtl_pflags,adpll_cosim,$(RTL_LOGIC_KEYS),$$f)) && \
	    iverilog -g2012 $$flags -s adpll_cosim -o $(BUILD)/rtl/tests/presets.vvp $(RTL_CORE) $(RTL_COSIM) \
	      > $(BUILD)/rtl/tests/presets.log 2>&1; then pass=$$((pass+1)); \
	  else echo "FAIL presets $$f do not convert (see $(BUILD)/rtl/tests/presets.log)"; fail=$$((fail+1)); fi; \
	done; \
	for bad in K_DCO_HZ=50e3 OFF_C2P1=9.0 FCW=40 T_REF_DELTA=10 K_CF=8.2; do \
	  if iverilog -g2012 -Padpll_cosim.$$bad -s adpll_cosim -o $(BUILD)/rtl/tests/presets_bad.vvp \
	      $(RTL_CORE) $(RTL_COSIM) > $(BUILD)/rtl/tests/presets_bad.log 2>&1; then \
	    echo "FAIL presets: $$bad does not fit its register but the build went on"; fail=$$((fail+1)); \
	  elif grep -q 'does not fit' $(BUILD)/rtl/tests/presets_bad.log; then pass=$$((pass+1)); \
	  else echo "FAIL presets: $$bad stopped the build for another reason (see $(BUILD)/rtl/tests/presets_bad.log)"; fail=$$((fail+1)); fi; \
	done; \
	if [ -z "$(RTL_TESTS)" ]; then echo "FAIL no tests under tests/rtl"; fail=1; fi; \
	echo "rtl: $$pass passed, $$fail failed"; [ $$fail -eq 0 ]
