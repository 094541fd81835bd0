PDK_ROOT ?= /opt/pdk
export PDK_ROOT

NETLIST = build/netlist/tia.spice
DEVICES = build/gds/tia_devices.gds
GDS = build/gds/tia.gds

.PHONY: all netlist devices layout test unit signoff clean

all: netlist layout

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

test: unit all signoff

unit:
	tclsh tests/all.tcl

# The verdict is signoff's own. Pending rows are printed whatever it says.
signoff: all
	status=0; signoff run signoff/tia.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
