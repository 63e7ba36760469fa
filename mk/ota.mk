layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.tcl
	rm -rf build/layout/ota-work
	mkdir -p build/layout/ota-work
	cd build/layout/ota-work && LAYOUT_GDS=$(CURDIR)/$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ota.tcl > ../ota.log 2>&1
	test -s $@
