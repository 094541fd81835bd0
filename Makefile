PDK_ROOT ?= /opt/pdk
export PDK_ROOT

NETLIST = build/netlist/tia.spice
ENGINE = build/elavi/npn13G2/complete
DEVICES = build/gds/tia_devices.gds
GDS = build/gds/tia.gds

.PHONY: all netlist devices layout engine bench-engine test unit signoff clean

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

# bin/elavi writes the stamp after a whole characterisation of every corner
engine: $(ENGINE)

$(ENGINE): bin/elavi $(wildcard lib/elavi/*.tcl) signoff/tia.limits.toml
	tclsh bin/elavi characterise

bench-engine:
	tclsh bin/elavi characterise

test: unit all signoff

unit:
	tclsh tests/all.tcl

# The verdict is signoff's own. Pending rows are printed whatever it says.
signoff: all
	status=0; signoff run signoff/tia.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
