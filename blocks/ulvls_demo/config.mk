# ORFS configuration of the ulvls_demo block (sky130hd). Paths relative to the
# repository root (make runs ORFS from there); ULVLS_* come from mk/30_block.mk.
export DESIGN_NAME     = ulvls_demo
export DESIGN_NICKNAME = ulvls_demo
export PLATFORM        = sky130hd
B_DIR := $(ULVLS_ROOT)/blocks/ulvls_demo

export VERILOG_FILES   = $(B_DIR)/ulvls_demo.v
# generated from the spec (block:) by mk/30_block.mk
export SDC_FILE        = $(ULVLS_SDC)
export ADDITIONAL_LEFS = $(ULVLS_LEFS)
export ADDITIONAL_LIBS = $(ULVLS_LIBS)
export ADDITIONAL_GDS  = $(ULVLS_GDS)
export ADDITIONAL_SITES = sky130_ulvls_dbl
export VERILOG_DEFINES = $(ULVLS_DEFINES)
# the library cells are placed by hand (leafrow.tcl), never picked by synthesis/resizer
export DONT_USE_CELLS += sky130_ulvls__*

export DIE_AREA  = $(ULVLS_DIE_AREA)
export CORE_AREA = $(ULVLS_CORE_AREA)
export PLACE_DENSITY = 0.55

export TAPCELL_TCL = $(B_DIR)/leafrow.tcl
export PDN_TCL     = $(B_DIR)/pdn.tcl
export ULVLS_LEAF_X ?= 14.0
export ULVLS_VDDL_X ?= 20.355
export POST_PDN_TCL = $(B_DIR)/pdn_vddl.tcl
ifneq ($(strip $(ULVLS_MACRO_TCL)),)
export MACRO_PLACEMENT_TCL = $(ULVLS_MACRO_TCL)
# halo = the PDN macro grid halo (pdn.tcl) and cut_rows (leafrow.tcl)
export MACRO_PLACE_HALO = 2 2
endif
export IO_CONSTRAINTS = $(B_DIR)/io.tcl
