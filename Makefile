PYTHON ?= python3
CORNER ?= tt
VIN ?= 0.731
CORNERS := tt ss_m20 ss_85 ff_85
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
COSIM := build/rtl/illstair_cosim.vvp
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/ramp_buf.mag

.PHONY: all rtl sim convert trim trim-codes model boundary layout extract layout-png logic flow record datasheet test pytest signoff check-corner clean

all: rtl

rtl: $(COSIM)

$(COSIM): rtl/illstair_ctrl.sv benches/illstair_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/illstair_cosim.sv rtl/illstair_ctrl.sv

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "error: CORNER=$(CORNER) is not one of: $(CORNERS)" >&2; exit 2;; esac

# the pixel model's dark sample and one signal, converted at one corner
sim: rtl check-corner
	$(PYTHON) benches/conversion.py --corner $(CORNER) --dark --dir build/runs/sim_$(CORNER)_dark
	$(PYTHON) benches/conversion.py --corner $(CORNER) --vin 0.731 --dir build/runs/sim_$(CORNER)_signal

convert: rtl check-corner
	$(PYTHON) benches/conversion.py --corner $(CORNER) --vin $(VIN) --dir build/runs/convert_$(CORNER)_$(VIN)

trim: check-corner
	$(PYTHON) benches/trim.py --corner $(CORNER)

# the trim code of each process that the whole conversions use (benches/trim_codes.toml), from
# the trim bench's search through signoff on the extracted buffer; rerun after a change to the
# fine chain, which the trim bench reports at every corner
trim-codes: layout
	$(PYTHON) benches/trim_codes.py

# the real-number model at one corner: block parameters, two whole conversions either side of
# the mid-scale boundary, and the DNL and INL of a fine sweep
model: rtl check-corner
	$(PYTHON) benches/model.py --corner $(CORNER) --dir build/runs/model_$(CORNER)

# the model across every coarse boundary at every corner, from block parameters alone;
# writes doc/boundary.md, misses too
boundary:
	$(PYTHON) benches/model.py --boundary --dir build/runs/boundary

# the fine-ramp buffer, drawn from the kit's generators, and its capacitance-only extraction
layout: $(LAYOUT)

$(LAYOUT): layout/ramp_buf.tcl
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ramp_buf.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q "^Writing 'ramp_buf'" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }

extract: $(LAYOUT)
	signoff extract signoff/ramp_buf.toml

layout-png: doc/ramp_buf_layout.png

doc/ramp_buf_layout.png: $(LAYOUT) layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/ramp_buf.gds $@

# the logic's self-checking bench around the model and its reset test, in Icarus
logic:
	$(PYTHON) benches/logic.py --dir build/logic

# the stock OpenROAD flow of the logic under build/flow, and the routed design's figures
flow:
	$(PYTHON) flow/route.py

# what the datasheet needs from a sign-off run folder, kept in doc/records/NAME, e.g.
# make record RUN=build/signoff/illstair NAME=ci-04f7e37
record:
	@test -n "$(RUN)" -a -n "$(NAME)" || { echo "usage: make record RUN=build/signoff/illstair NAME=ci-<commit>" >&2; exit 2; }
	$(PYTHON) doc/datasheet.py record $(RUN) $(NAME)

# doc/datasheet.md and doc/plots/ from the newest record, or from NAME=...
datasheet:
	$(PYTHON) doc/datasheet.py write $(if $(NAME),--name $(NAME))

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test: pytest signoff

clean:
	rm -rf build
