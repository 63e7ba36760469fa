layout: build/layout/cmfb.gds

build/layout/cmfb.gds: layout/cmfb.tcl
	rm -rf build/layout/cmfb-work
	mkdir -p build/layout/cmfb-work
	cd build/layout/cmfb-work && LAYOUT_GDS=$(CURDIR)/$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cmfb.tcl > ../cmfb.log 2>&1
	test -s $@
