# clearsettle: track-and-hold front-end on IHP SG13G2

CONFIG := signoff/clearsettle.toml
SIGNOFF := signoff
TCLSH := tclsh
export TMPDIR ?= /tmp
PYTHON_EXE ?= python3

.PHONY: all setup typ check tolerance ties test test-settle test-loopgain test-hold test-devices test-merge-fingers test-frontend-post test-sine test-sweep \
	test-kit-rules test-spectrum test-model-fit test-flow test-plots logic rtl flow plots signoff corners window crossings schematic layout layout-png lvs pex kit-rules model sndr netlist clean

all: typ

# tools and kit, with Debian's packages installed where they are missing
setup:
	@scripts/setup.sh

# whole front-end at the typical corner
typ: setup pex
	$(SIGNOFF) sim $(CONFIG) frontend --corner tt

check: setup test rtl layout kit-rules signoff

test: test-settle test-loopgain test-hold test-devices test-merge-fingers test-frontend-post test-sine test-sweep test-kit-rules test-spectrum test-model-fit test-flow test-plots logic

test-settle:
	$(TCLSH) tests/test_settle.tcl

test-loopgain:
	$(TCLSH) tests/test_loopgain.tcl

test-frontend-post:
	$(TCLSH) tests/test_frontend_post.tcl

test-hold:
	$(TCLSH) tests/test_hold.tcl

test-devices:
	$(TCLSH) tests/test_devices.tcl

test-merge-fingers:
	$(TCLSH) tests/test_merge_fingers.tcl

test-sine:
	$(TCLSH) tests/test_sine.tcl

test-sweep:
	$(TCLSH) tests/test_sweep.tcl

test-spectrum:
	$(TCLSH) tests/test_spectrum.tcl

test-model-fit:
	$(TCLSH) tests/test_model_fit.tcl

test-flow:
	$(TCLSH) tests/test_flow.tcl

test-plots:
	$(TCLSH) tests/test_plots.tcl

test-kit-rules:
	PYTHON_EXE=$(PYTHON_EXE) $(TCLSH) tests/test_kit_rules.tcl

logic:
	$(TCLSH) benches/logic.tcl

# synthesis and the generated SPICE of the phase generator, rebuilt into build/
# for the sign-off's comparison with the committed netlist
rtl: build/phase_gen/phase_gen.sp

build/phase_gen/phase_gen.sp: rtl/phase_gen.sv scripts/phase_gen.ys scripts/phase_gen_spice.tcl
	$(TCLSH) scripts/phase_gen_spice.tcl $@

# phase generator through the kit's OpenROAD flow, on the netlist of make rtl
flow: rtl
	$(TCLSH) scripts/flow.tcl

# regenerate the committed netlist after an RTL change
netlist:
	$(TCLSH) scripts/phase_gen_spice.tcl

# both configurations: the front-end on the extracted core, and the drawn core,
# after the list of open items
signoff: pex
	@echo "Open items (signoff/pending):"; cat signoff/pending
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE)

# recorded runs: settle_ns with the tolerance tightened tenfold, and the
# hold noise with ties of 10 Gohm instead of 1 Gohm
tolerance: setup pex
	@mkdir -p build/tolerance
	sed -e 's|^include = .*|&\nname = "clearsettle_tight"|' -e 's|reltol=1e-4|reltol=1e-5|' $(CONFIG) > build/tolerance/tight.toml
	$(SIGNOFF) sim $(CONFIG) frontend --corner tt --out build/tolerance/normal
	$(SIGNOFF) sim build/tolerance/tight.toml frontend --corner tt --out build/tolerance/tight

ties: setup pex
	HOLD_TIE_OHMS=1e9 $(SIGNOFF) sim $(CONFIG) hold_noise --corner tt --out build/ties/1g
	HOLD_TIE_OHMS=1e10 $(SIGNOFF) sim $(CONFIG) hold_noise --corner tt --out build/ties/10g

# recorded sweeps, at most three simulations at once; each writes its table into doc/
corners: setup
	$(TCLSH) scripts/corners.tcl

window: setup
	$(TCLSH) scripts/window.tcl

crossings: setup
	$(TCLSH) scripts/crossings.tcl

# every row on the schematic core, for the README's comparison with the drawn one
schematic: setup
	$(TCLSH) scripts/schematic_run.tcl

# the front-end model at tt with its parameters from this corner's block runs
model: setup pex
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model

# a 16384-sample record of the model at every corner; writes doc/model_spectrum.rst and .png
sndr: setup pex
	$(TCLSH) scripts/sndr.tcl

# the datasheet's curves from a sign-off run of signoff/clearsettle.toml, which
# holds the model bench too; PLOTS_TEXT names the run in each plot
PLOTS_RUN ?= build/signoff/clearsettle/spec
PLOTS_TEXT ?= $(PLOTS_RUN)
plots:
	$(TCLSH) scripts/plots.tcl -run "$(PLOTS_TEXT)" -require-model $(PLOTS_RUN) $(PLOTS_RUN)

# drawn OTA core: Magic script, then signoff's LVS and extraction
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE := signoff/ota_core.toml

CORE_BLOCKS := circuits/ota_core.sp circuits/ota_main.sp circuits/booster_n.sp circuits/booster_p.sp circuits/cmfb.sp

layout: build/layout/ota_core.gds build/layout/ota_core_lvs.sp

# LVS reads the core and its blocks without the estimated wire loads, which
# the drawn core replaces with its own wiring
build/layout/ota_core_lvs.sp: $(CORE_BLOCKS)
	@mkdir -p build/layout
	{ echo "* ota_core and its blocks for LVS, made by make layout from circuits/ without the estimated wire loads"; \
	  sed -e '/^Cw_/d' -e '/^\* estimated wire loads/d' $(CORE_BLOCKS); } > $@

build/layout/ota_core.gds: layout/draw.tcl layout/ota_core.tcl layout/mark_resistors.py
	$(MAGIC) layout/draw.tcl
	$(PYTHON_EXE) layout/mark_resistors.py $@

lvs: layout
	$(SIGNOFF) run $(CORE) --only drc,lvs

# the extracted core, which every bench of the front-end simulates with its
# fingers merged into multi-finger devices (a third of the run time)
pex: build/extracted/ota_core_merged.spice

build/extracted/ota_core.spice: build/layout/ota_core.gds build/layout/ota_core_lvs.sp
	$(SIGNOFF) extract $(CORE) ota_core

build/extracted/ota_core_merged.spice: build/extracted/ota_core.spice scripts/merge_fingers.tcl
	$(TCLSH) scripts/merge_fingers.tcl $< $@

# picture of the drawn core for the documents (committed, made from the GDS)
layout-png: layout
	$(PYTHON_EXE) layout/render_png.py build/layout/ota_core.gds doc/ota_core_layout.png

# LU.b and the wide-metal spacing rules, measured by our own script; the core
# draws nothing on TopMetal2
kit-rules: layout
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/ota_core.gds --cell ota_core --unused TopMetal2

clean:
	rm -rf build
