# clearsettle: track-and-hold front-end on IHP SG13G2

CONFIG := signoff/clearsettle.toml
SIGNOFF := signoff
TCLSH := tclsh
export TMPDIR ?= /tmp
PYTHON_EXE ?= python3

.PHONY: all setup typ check tolerance solver ties test test-settle test-loopgain test-hold test-devices test-merge-fingers test-frontend-post test-sine test-sweep \
	test-kit-rules test-spectrum test-model-fit test-flow test-plots test-well-cap test-run-minutes logic rtl flow plots signoff corners window crossings schematic layout layout-png lvs pex kit-rules model sndr netlist minutes clean

all: typ

# tools and kit, with Debian's packages installed where they are missing
setup:
	@scripts/setup.sh

# whole front-end at the typical corner
typ: setup pex
	$(SIGNOFF) sim $(CONFIG) frontend --corner tt

check: setup test rtl layout kit-rules signoff

test: test-settle test-loopgain test-hold test-devices test-merge-fingers test-frontend-post test-sine test-sweep test-kit-rules test-spectrum test-model-fit test-flow test-plots test-well-cap test-run-minutes logic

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

test-well-cap:
	$(TCLSH) tests/test_well_cap.tcl

test-run-minutes:
	$(TCLSH) tests/test_run_minutes.tcl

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

# the three configurations: the front-end on the extracted blocks, the drawn
# core, and the drawn track-and-hold, after the list of open items. The two
# block configurations run one after the other beside the front-end's, whose
# last minutes leave cores idle; their log follows the front-end's, and the
# target fails if any of the three fails
signoff: pex
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@mkdir -p build
	{ $(SIGNOFF) run $(CORE); core=$$?; $(SIGNOFF) run $(TRACK); track=$$?; \
	  test $$core -eq 0 && test $$track -eq 0; } > build/signoff_blocks.log 2>&1 & blocks=$$!; \
	$(SIGNOFF) run $(CONFIG); front=$$?; \
	wait $$blocks; rest=$$?; \
	echo "signoff run $(CORE), then $(TRACK):"; cat build/signoff_blocks.log; \
	test $$front -eq 0 && test $$rest -eq 0

# core-minutes of the last sign-off runs, from their run folders
minutes:
	$(TCLSH) scripts/run_minutes.tcl build/signoff/clearsettle build/signoff/ota_core build/signoff/track_hold

# recorded runs: settle_ns with the tolerance tightened tenfold, and the
# hold noise with ties of 10 Gohm instead of 1 Gohm
tolerance: setup pex
	@mkdir -p build/tolerance
	sed -e 's|^include = .*|&\nname = "clearsettle_tight"|' -e 's|reltol=1e-4|reltol=1e-5|' $(CONFIG) > build/tolerance/tight.toml
	$(SIGNOFF) sim $(CONFIG) frontend --corner tt --out build/tolerance/normal
	$(SIGNOFF) sim build/tolerance/tight.toml frontend --corner tt --out build/tolerance/tight

# recorded run: the frontend at tt with KLU (the deck's solver) and with
# ngspice's default solver
solver: setup pex
	@mkdir -p build/solver
	sed -e '/^\.option klu$$/d' benches/frontend.sp > build/solver/frontend_sparse.sp
	$(SIGNOFF) sim $(CONFIG) frontend --corner tt --out build/solver/klu
	FRONTEND_TEMPLATE=build/solver/frontend_sparse.sp $(SIGNOFF) sim $(CONFIG) frontend --corner tt --out build/solver/sparse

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

# drawn blocks: a Magic script each, then signoff's LVS and extraction
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE := signoff/ota_core.toml
TRACK := signoff/track_hold.toml

CORE_BLOCKS := circuits/ota_core.sp circuits/ota_main.sp circuits/booster_n.sp circuits/booster_p.sp circuits/cmfb.sp
BLOCKS := ota_core bootstrap_switch sampler bias_gen
DRAWING := layout/draw.tcl layout/common.tcl layout/rows.tcl layout/mark_resistors.py

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/track_hold.gds \
	build/layout/ota_core_lvs.sp build/layout/bootstrap_switch_lvs.sp build/layout/track_hold_lvs.sp

# LVS reads the core and its blocks without the estimated wire loads, which
# the drawn core replaces with its own wiring
build/layout/ota_core_lvs.sp: $(CORE_BLOCKS)
	@mkdir -p build/layout
	{ echo "* ota_core and its blocks for LVS, made by make layout from circuits/ without the estimated wire loads"; \
	  sed -e '/^Cw_/d' -e '/^\* estimated wire loads/d' $(CORE_BLOCKS); } > $@

# The switch's n-well capacitance has no device in the layout, so LVS reads the
# schematic without it and the extraction gets it back from the drawn well
build/layout/bootstrap_switch_lvs.sp: circuits/bootstrap_switch.sp
	@mkdir -p build/layout
	{ echo "* bootstrap_switch for LVS, made by make layout without the n-well capacitance"; \
	  sed -e '/^Cnwell/d' $<; } > $@

# track_hold with the core and its blocks, which its configuration does not list
build/layout/track_hold_lvs.sp: circuits/track_hold.sp build/layout/ota_core_lvs.sp
	{ echo "* track_hold and the core's blocks for LVS, made by make layout"; \
	  cat circuits/track_hold.sp build/layout/ota_core_lvs.sp; } > $@

# The top cell places the blocks' drawings, whose resistors carry their
# markers already
build/layout/track_hold.gds: layout/track_hold.tcl $(DRAWING) $(BLOCKS:%=build/layout/%.gds)
	LAYOUT_BLOCK=track_hold $(MAGIC) layout/draw.tcl

build/layout/%.gds: layout/%.tcl $(DRAWING)
	LAYOUT_BLOCK=$* $(MAGIC) layout/draw.tcl
	$(PYTHON_EXE) layout/mark_resistors.py $@

build/layout/bootstrap_switch_nwell.txt: build/layout/bootstrap_switch.gds

lvs: layout
	$(SIGNOFF) run $(CORE) --only drc,lvs
	$(SIGNOFF) run $(TRACK) --only drc,lvs

# the extracted blocks that every bench simulates; the core with its fingers
# merged into multi-finger devices (a third of the run time)
pex: build/extracted/ota_core_merged.spice build/extracted/bootstrap_switch_well.spice \
	build/extracted/sampler.spice build/extracted/bias_gen.spice build/extracted/track_hold_merged.spice

build/extracted/ota_core.spice: build/layout/ota_core.gds build/layout/ota_core_lvs.sp
	$(SIGNOFF) extract $(CORE) ota_core

build/extracted/ota_core_merged.spice: build/extracted/ota_core.spice scripts/merge_fingers.tcl
	$(TCLSH) scripts/merge_fingers.tcl $< $@

# Magic's own extraction of the track-and-hold's cells. signoff/track_hold.toml
# signs off the netlists made from it below, so the extraction reads a copy of
# that configuration without them.
EXTRACT := build/layout/extract.toml

$(EXTRACT): $(TRACK)
	@mkdir -p build/layout
	{ echo "# signoff/track_hold.toml without its own extracted netlists, made by make pex"; \
	  sed -e '/^extracted = /d' -e 's|^include = .*|&\nname = "track_hold_extract"|' $(TRACK); } > $@

build/extracted/bootstrap_switch.spice: build/layout/bootstrap_switch.gds build/layout/bootstrap_switch_lvs.sp $(EXTRACT)
	$(SIGNOFF) extract $(EXTRACT) bootstrap_switch

build/extracted/bootstrap_switch_well.spice: build/extracted/bootstrap_switch.spice build/layout/bootstrap_switch_nwell.txt scripts/well_cap.tcl
	$(TCLSH) scripts/well_cap.tcl build/extracted/bootstrap_switch.spice build/layout/bootstrap_switch_nwell.txt $@

# The extracted track_hold with the n-well capacitance of its five switches,
# then its fingers merged. Couplings to the top plates, the OTA inputs and the
# clock lines stay at their value between their nets, since a few tenths of a
# femtofarad there move the held value.
SWITCH_TOPS := xs1p_top,xs1n_top,xs2p_top,xs2n_top,xs4_top
KEPT_NETS := xp,xn,amp_inp,amp_inn,p1,p1_b,p1e,p1e_b,p1r,p1r_b,p2,p2_b

build/extracted/track_hold.spice: build/layout/track_hold.gds build/layout/track_hold_lvs.sp \
	build/layout/bootstrap_switch_lvs.sp circuits/sampler.sp circuits/bias_gen.sp $(EXTRACT)
	$(SIGNOFF) extract $(EXTRACT) track_hold

build/extracted/track_hold_well.spice: build/extracted/track_hold.spice build/layout/bootstrap_switch_nwell.txt scripts/well_cap.tcl
	$(TCLSH) scripts/well_cap.tcl -cell track_hold -nets $(SWITCH_TOPS) build/extracted/track_hold.spice build/layout/bootstrap_switch_nwell.txt $@

build/extracted/track_hold_merged.spice: build/extracted/track_hold_well.spice scripts/merge_fingers.tcl
	$(TCLSH) scripts/merge_fingers.tcl -keep $(KEPT_NETS) $< $@

build/extracted/sampler.spice: build/layout/sampler.gds circuits/sampler.sp $(EXTRACT)
	$(SIGNOFF) extract $(EXTRACT) sampler

build/extracted/bias_gen.spice: build/layout/bias_gen.gds circuits/bias_gen.sp $(EXTRACT)
	$(SIGNOFF) extract $(EXTRACT) bias_gen

# picture of the drawn core for the documents (committed, made from the GDS)
layout-png: layout
	$(PYTHON_EXE) layout/render_png.py build/layout/ota_core.gds doc/ota_core_layout.png
	$(PYTHON_EXE) layout/render_png.py build/layout/track_hold.gds doc/track_hold_layout.png

# LU.b and the wide-metal spacing rules, measured by our own script; no block
# draws on TopMetal2, and the sampler has no n-well
kit-rules: layout
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/ota_core.gds --cell ota_core --unused TopMetal2
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/bootstrap_switch.gds --cell bootstrap_switch --unused TopMetal2
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/sampler.gds --cell sampler --unused TopMetal2 --unused NWell
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/bias_gen.gds --cell bias_gen --unused TopMetal2
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/track_hold.gds --cell track_hold --unused TopMetal2

clean:
	rm -rf build
