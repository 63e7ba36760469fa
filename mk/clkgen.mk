.PHONY: clkgen-layout

layout: build/layout/clkgen.gds

clkgen-layout: build/layout/clkgen.gds

build/layout/clkgen.gds: layout/clkgen.tcl
	rm -rf build/layout/clkgen-work
	mkdir -p build/layout/clkgen-work
	cd build/layout/clkgen-work && LAYOUT_GDS=$(CURDIR)/$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/clkgen.tcl > ../clkgen.log 2>&1
	test -s $@
