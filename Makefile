PDK_ROOT ?= /opt/pdk
export PDK_ROOT

NETLIST = build/netlist/tia.spice
ENGINE = build/elavi/npn13G2/complete
DEVICES = build/gds/tia_devices.gds
GDS = build/gds/tia.gds

.PHONY: all netlist devices layout engine bench-engine compare size bench-size size-check prove test unit signoff clean

all: netlist layout engine

netlist: $(NETLIST)

devices: $(DEVICES)

layout: $(GDS)

$(NETLIST): design/tia/tia.sch design/tia/netlist.sh
	mkdir -p $(dir $@)
	sh design/tia/netlist.sh $@

# The device cells depend on the netlist alone, so a change to the wiring reruns only Magic
$(DEVICES): $(NETLIST) layout/devices.py layout/build.sh
	sh layout/build.sh devices

$(GDS): $(DEVICES) layout/tia.tcl layout/build.sh
	sh layout/build.sh top

# bin/elavi writes the stamp after a whole characterisation of every corner and crossing
engine: $(ENGINE)

# Only the characterisation's own sources remake it, so a change to the model
# or a fault planted in it reuses the tables. The crossings file is read
# through the sizing record's reader.
$(ENGINE): bin/elavi lib/elavi/kit.tcl lib/elavi/spice.tcl lib/elavi/hbt.tcl lib/elavi/sizing.tcl \
		lib/elavi/crossings.tcl signoff/tia.limits.toml design/tia/crossings.tcl
	tclsh bin/elavi characterise

bench-engine:
	tclsh bin/elavi characterise

# Prediction against the ngspice benches on the schematic, and against the
# last signoff run's extracted figures where one exists. Fails on a miss that
# signoff/pending does not list.
compare: $(NETLIST) $(ENGINE)
	tclsh bin/elavi compare

# The sizing takes its margins from the comparison's table and writes
# build/elavi/sizing.tcl, which nothing in the build reads yet
size: compare
	tclsh bin/elavi size

bench-size: compare
	@start=$$(date +%s); tclsh bin/elavi size > build/elavi/size.out && tail -n 1 build/elavi/size.out && \
	echo "make bench-size: $$(( $$(date +%s) - start )) s of wall time"

# Tests that need the written record and the built characterisation
size-check: size
	tclsh tests/all.tcl size

# The benches on the schematic of the sized record at every corner and crossing
prove: size
	tclsh bin/elavi prove

test: unit all signoff compare size size-check prove

unit:
	tclsh tests/all.tcl

# The verdict is signoff's own. Pending rows are printed whatever it says.
signoff: all
	status=0; signoff run signoff/tia.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
