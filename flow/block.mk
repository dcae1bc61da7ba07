# ------------------------------------------------------------------
# block.mk          Synthesis, place and route of the block
# ------------------------------------------------------------------
# Included by the Makefile, whose PY, CELLS, GDS, LEF and TYPICAL it uses.
BLOCK         := build/block
BLOCK_LIB     := lib/ogtop_$(TYPICAL).lib
ROW_CELLS      = $(patsubst cells/%.spice,%,$(CELLS))
LOGIC_CELLS    = $(patsubst cells/%.spice,%,$(LOGIC))

.PHONY: block

block: $(BLOCK)/6_final.gds

# gate netlist, which must hold every logic cell
$(BLOCK)/1_synth.v: $(wildcard block/rtl/*.v) block/synth.tcl block/constraints.sdc $(BLOCK_LIB) | env
	mkdir -p $(BLOCK)
	# yosys-abc can hang on a long TMPDIR where TERM is unset
	TMPDIR=/tmp OGTOP_LIB=$(BLOCK_LIB) OGTOP_OUT=$@ yosys -q -l $(BLOCK)/synth.log -c block/synth.tcl
	$(PY) -m ogtop.block check $@ --cells $(LOGIC_CELLS)

# the platform folder: the kit's technology files and the library's own views
build/platform/setup.tcl: flow/block.py flow/pin_access.py $(GDS) $(LEF) lef/site.lef $(BLOCK_LIB) rules/row.toml \
                          signoff/ogtop.toml | env
	$(PY) flow/block.py --out build/platform

$(BLOCK)/6_final.odb: $(BLOCK)/1_synth.v build/platform/setup.tcl flow/block.tcl flow/tracks.tcl \
                      block/settings.tcl block/constraints.sdc
	rm -f $@
	OGTOP_JOBS=$(JOBS) openroad -no_init -no_splash -exit flow/block.tcl 2>&1 | tee $(BLOCK)/openroad.log
	test -s $@

# stream out: routing from the DEF, cells from their own GDS
$(BLOCK)/6_final.gds: $(BLOCK)/6_final.odb
	klayout -zz -rd design_name=ogtop_block -rd in_def=$(BLOCK)/6_final.def \
	  -rd in_files="$(wildcard build/platform/gds/*.gds)" -rd seal_file= -rd out_file=$@ \
	  -rd tech_file=build/platform/ogtop.lyt -rd layer_map= -r $(FLOW_HOME)/util/def2stream.py \
	  2>&1 | tee $(BLOCK)/stream.log
	$(PY) -m ogtop.block check $(BLOCK)/6_final.v --cells $(ROW_CELLS)
