#------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings for the search logic
#------------------------------------------------------------------
export DESIGN_NAME     = clesta_search
export DESIGN_NICKNAME = clesta_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(CLESTA_ROOT)/build/flow/src/clesta_search.v
export SDC_FILE        = $(CLESTA_ROOT)/flow/clesta_search.sdc

# Small block: a 100 um core is the least the platform's power ring takes.
export DIE_AREA        = 0 0 140 140
export CORE_AREA       = 20 20 120 120
export PLACE_DENSITY   = 0.30

export CORNERS         = slow fast
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED         = 1
export NUM_CORES       = 2
