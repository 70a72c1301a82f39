# volant-conveyor: build from source, test and sign off

ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
export TMPDIR := /tmp
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/volant.toml
# every configuration in signoff/: the drawn core's is short, so it runs first
CONFIGS := signoff/volant_core.toml $(CONFIG)

SEQUENCER_PORTS := CLK=clk PD=pd G0=g[0] G1=g[1] G2=g[2] G3=g[3] CLAMP=clamp READY=ready

.PHONY: all sequencer ip-netlist test check signoff sim-% clean

all: sequencer

# sequencer: RTL to kit cells to a transistor-level netlist
sequencer: build/syn/volant_sequencer.spice build/syn/volant_sequencer.v

build/syn/stdcell_typ.lib: $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p $(@D)
	cp $< $@

build/syn/volant_sequencer.v build/syn/volant_sequencer.json &: rtl/volant_sequencer.sv syn/volant_sequencer.ys build/syn/stdcell_typ.lib
	TERM=xterm yosys -q -l build/syn/yosys.log syn/volant_sequencer.ys

build/syn/volant_sequencer.spice: build/syn/volant_sequencer.json syn/spice_netlist.py
	$(PYTHON) syn/spice_netlist.py $< $(STDCELL)/spice/sg13g2_stdcell.spice \
	  --top volant_sequencer --ports "$(SEQUENCER_PORTS)" --output $@

# refresh the committed netlist that the benches include
ip-netlist: build/syn/volant_sequencer.spice
	cp $< ip/volant_sequencer.spice

test:
	$(PYTHON) -m pytest -q tests

# each configuration ends in its own verdict; make fails if any of them fails
signoff: all layout extraction
	for config in $(CONFIGS); do $(SIGNOFF) validate $$config || exit 1; done
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

check: test signoff

# one bench at the typical corner while designing, e.g. make sim-ac
sim-%: all layout extraction
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

clean:
	rm -rf build

# drawn core: the GDS from its KLayout script, and the schematic that LVS compares it with
.PHONY: layout extraction
LAYOUT_NETLISTS := ip/volant_core.spice ip/volant_ccii2.spice ip/volant_feedback.spice

layout: build/layout/volant_core.gds build/layout/volant_core.spice

build/layout/volant_core.gds: layout/volant_core.py $(LAYOUT_NETLISTS)
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/volant_core.py

# the layout's picture in the datasheet
doc/volant_core.png: layout/volant_core.py $(LAYOUT_NETLISTS)
	mkdir -p build/layout
	VOLANT_PNG=$@ KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/volant_core.py

# the estimated wire loads (Cw_*) are ideal capacitors that no layout can match; the extraction replaces them
build/layout/volant_core.spice: $(LAYOUT_NETLISTS)
	mkdir -p $(@D)
	grep -hv '^Cw_' $^ > $@

# the core's extraction as the macro's benches simulate it: Magic's netlist (signoff extract),
# each device's fingers merged into one
extraction: build/layout/volant_core_sim.spice

build/layout/volant_core_sim.spice: build/layout/volant_core.gds build/layout/volant_core.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/volant_core.toml volant_core
	$(PYTHON) layout/merge_fingers.py build/extracted/volant_core.spice $@
