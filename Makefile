PDK_ROOT ?= /opt/pdk
export PDK_ROOT

NETLIST = build/netlist/tia.spice

.PHONY: all netlist test unit signoff clean

all: netlist

netlist: $(NETLIST)

$(NETLIST): design/tia/tia.sch design/tia/netlist.sh
	mkdir -p $(dir $@)
	sh design/tia/netlist.sh $@

test: unit netlist signoff

unit:
	tclsh tests/all.tcl

# The verdict is signoff's own. Pending rows are printed whatever it says.
signoff: netlist
	status=0; signoff run signoff/tia.toml || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
