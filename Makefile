PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := build/venv
VPY := $(VENV)/bin/python
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SIGNOFF_JOBS ?= 8

.PHONY: all netlists venv channels lane model logic check signoff clean

all: venv netlists

netlists: $(NETLISTS)

# lvs_netlist drops the junction areas, so the plain netlist is written and
# its commented subckt lines, with their continuations, are restored
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem/$* "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
	  -o build/xschem/$* $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e '/^\.subckt/,/^[^*]/ s/^\*+/+/' \
	  -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	  build/xschem/$*/$*.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt line for $* in $@"; rm -f $@; exit 1; }

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

channels: venv
	PYTHONPATH=python $(VPY) -m makeflat.channel --out channel --plot doc/images/channel_loss.png

lane: all
	signoff sim signoff/makeflat.toml lane --corner tt --samples 0 --out build/signoff/lane_tt

model: all
	signoff sim signoff/makeflat.toml model --corner tt --samples 0 --out build/signoff/model_tt

logic: all
	signoff sim signoff/makeflat.toml logic --out build/signoff/logic

.PHONY: model-params
model-params: all
	PYTHONPATH=python $(VPY) -m makeflat.characterise --corner tt --out build/characterise/tt
	mkdir -p model/params
	cp build/characterise/tt/params_tt.txt model/params/params_tt.txt

check: all rtl-check
	PYTHONPATH=python $(VPY) -m pytest -q tests

.PHONY: rtl-check
rtl-check:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth_check.log -s rtl/synth_check.ys

signoff: all
	signoff run signoff/makeflat.toml -j $(SIGNOFF_JOBS)

# block benches at crossed corners, outside CI
.PHONY: crossed
crossed: all
	signoff sim benches/crossed/crossed.toml rx_input ctle_ac slicer_trim dfe_loop demux -j 3 \
	  --out build/crossed; status=$$?; \
	PYTHONPATH=python $(VPY) -m makeflat.crossed benches/crossed/crossed.toml build/crossed/spec \
	  --out build/crossed/crossed.md && exit $$status

clean:
	rm -rf build
