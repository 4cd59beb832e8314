# synthesis settings of the stock flow (asap7 LVT); ADPLL_ROOT is the project's root
export DESIGN_NAME        = adpll_ctrl
export DESIGN_NICKNAME    = adpll_ctrl
export PLATFORM           = asap7
export ASAP7_USE_VT       = LVT

# the bench names the sources (ADPLL_RTL); the project's logic by default
export VERILOG_FILES      = $(if $(ADPLL_RTL),$(ADPLL_RTL),$(sort $(wildcard $(ADPLL_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang

# products as radix-4 Booth trees; no full-adder map: the platform's maps every adder onto a
# ripple chain of FA cells (the one-cycle path then missed by 837 ps after the tree), where the
# flow's own carry unit is a Kogge-Stone tree
export SYNTH_ARGS = -booth
export ADDER_MAP_FILE =

# the platform's area script maps this logic in about a minute; the layout's repair sizes the
# paths that need it
export ABC_AREA = 1

# gates sized at the slow corner
export CORNER = WC
# ABC's target (ps) set here, not read from the SDC: the 4 ns cycle less uncertainty, setup
# and clock-to-output, over the 5% derate
export ABC_CLOCK_PERIOD_IN_PS = 3700
