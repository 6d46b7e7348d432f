CELLS := kumra_core kumra_ota kumra_startup kumra_leak kumra_trim kumra_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BIAS_LEAVES := kumra_core kumra_ota kumra_startup kumra_leak kumra_trim
LEAVES := $(BIAS_LEAVES) kumra_mirror
LAYOUTS := $(LEAVES:%=build/layout/%.gds)
JOBS ?= 6

.PHONY: all netlists layout model typical test check crossings yield curves clean

all: typical

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

# each script runs in build/layout and writes CELL.mag and CELL.gds there
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no layout for $*"; exit 1; }

layout: $(LAYOUTS) build/layout/kumra_bias.gds build/layout/kumra.gds

# the top reads the leaves' .mag files from build/layout
build/layout/kumra_bias.gds: layout/kumra_bias.tcl $(LAYOUTS)
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > kumra_bias.log 2>&1
	@test -s $@ || { tail -20 build/layout/kumra_bias.log; echo "no layout for kumra_bias"; exit 1; }

# the macro reads kumra_bias and kumra_mirror from build/layout and writes its LEF there
build/layout/kumra.gds: layout/kumra.tcl layout/common.tcl build/layout/kumra_bias.gds build/layout/kumra_mirror.gds
	@rm -f $@ build/layout/kumra.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > kumra.log 2>&1
	@test -s $@ && test -s build/layout/kumra.lef || { tail -20 build/layout/kumra.log; echo "no layout or LEF for kumra"; exit 1; }

# schematic of the drawn macro for LVS: every leaf, kumra_bias and kumra without estimated wire loads
build/kumra_macro/kumra.spice: $(NETLISTS) spice/kumra_bias.spice spice/kumra.spice
	@mkdir -p build/kumra_macro
	{ cat $(NETLISTS); grep -v '^cw' spice/kumra_bias.spice; grep -v '^cw' spice/kumra.spice; } > $@

# schematic of the drawn top for LVS: the leaves and kumra_bias without its estimated wire loads
build/kumra_bias/kumra_bias.spice: $(BIAS_LEAVES:%=build/xschem/%.spice) spice/kumra_bias.spice
	@mkdir -p build/kumra_bias
	{ cat $(BIAS_LEAVES:%=build/xschem/%.spice); grep -v '^cw' spice/kumra_bias.spice; } > $@

model: build/model/kumra.osdi

build/model/kumra.osdi: model/kumra.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

typical: netlists layout
	signoff sim signoff/kumra.toml func --corner tt

test:
	tclsh tests/all.tcl

# the three configurations run whole, and any one failing fails the check
check: netlists layout model build/kumra_bias/kumra_bias.spice build/kumra_macro/kumra.spice test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	signoff run signoff/kumra.toml; models=$$?; \
	signoff run signoff/kumra_bias.toml; bias=$$?; \
	signoff run signoff/kumra_macro.toml; macro=$$?; \
	test $$models -eq 0 && test $$bias -eq 0 && test $$macro -eq 0

# crossings outside the signed-off corners, recorded in doc/crossings.rst, failures too
crossings: netlists layout
	-signoff run crossings/crossings.toml -j $(JOBS)
	tclsh tools/crossings_record.tcl build/signoff/crossings/spec doc/crossings.rst "run of $$(date -u +%Y-%m-%d) at $$(git rev-parse --short HEAD)"

# production trim over 200 mismatch samples a corner, recorded in doc/yield.rst, failures too
yield: netlists layout
	@rm -rf build/yield build/yield.log
	start=$$(date +%s); \
	signoff sim yield/yield.toml yield --corner tt,slow,fast,skew,fast_res_high --samples 200 --seed 1 -j $(JOBS) --out build/yield > build/yield.log 2>&1; status=$$?; \
	tclsh tools/yield_record.tcl build/yield/spec doc/yield.rst "run of $$(date -u +%Y-%m-%d) at $$(git rev-parse --short HEAD)" $$(( $$(date +%s) - start )) $$status

# datasheet curves at the five corners of the lock and a picture of the drawn macro
curves: netlists layout
	@rm -rf build/curves && mkdir -p build/curves
	signoff sim doc/curves/curves.toml drift codes compliance psrr rail --corner tt,slow,fast,skew,fast_res_high --samples 0 -j $(JOBS) --out build/curves/main
	signoff sim doc/curves/curves.toml startup --corner tt,slow,fast,skew,fast_res_high --samples 0 --at ramp=10u,1m -j $(JOBS) --out build/curves/startup
	signoff sim doc/curves/curves.toml replicas --corner fast --samples 0 -j $(JOBS) --out build/curves/replicas
	gnuplot -e "dir='build/curves'" doc/curves/curves.gp
	$(PYTHON_EXE) doc/curves/layout.py build/layout/kumra.gds doc/curves/layout.png
	$(MAKE) -s doc/curves/kumra_core.png SCHEMATIC_AREA="1840 800 -420 -360 1440 440"
	$(MAKE) -s doc/curves/kumra_ota.png SCHEMATIC_AREA="1640 700 -500 -300 1140 400"

# schematic figure: xschem prints the area as SVG, which names no font for its text
doc/curves/%.png: xschem/%.sch
	@mkdir -p build/curves $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' \
		--command "xschem print svg $(CURDIR)/build/curves/$*.raw.svg $(SCHEMATIC_AREA)" $< > build/curves/$*.log 2>&1
	sed 's/<text /<text font-family="DejaVu Sans" /' build/curves/$*.raw.svg > build/curves/$*.svg
	convert -density 96 -background white -flatten -resize 1400x -depth 8 build/curves/$*.svg $@

clean:
	rm -rf build
