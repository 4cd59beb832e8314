# badger-tile: per-tile all-digital PLL on ASAP7
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
BUILD := build

.PHONY: all setup osdi test test-tcl clean signoff loop
all: osdi rtl model

-include mk/rtl.mk
-include mk/sta.mk
-include mk/flow.mk
-include mk/wireload.mk
-include mk/crossings.mk

# Packages the scripts use (Debian; run as root). The flow's tools are the machine's own.
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends tcl tcllib make >/dev/null

osdi: $(BUILD)/osdi/bsimcmg.osdi

# The kit's BSIM-CMG Verilog-A, compiled here so that every machine runs the same model.
# OpenVAF tunes for the host cpu unless told: generic code, no host-tuned build.
OPENVAF := openvaf --target_cpu generic

$(BUILD)/osdi/bsimcmg.osdi: $(PDK_ROOT)/asap7/bsimcmg/bsimcmg.va
	mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

test: test-tcl test-rtl

test-tcl:
	tclsh tests/all.tcl

# The 40-cycle loop run with every block on transistors, at tt (about an hour of CPU).
loop: all
	signoff sim signoff/adpll.toml loop_full --corner tt --out $(BUILD)/sim_loop_full

signoff: all
	for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run -j 32 $$c || exit 1; done

clean:
	rm -rf $(BUILD)
