SERVO_RIPPLE_VVP := $(SERVO_BUILD)/agamo_servo_cosim_ripple.vvp
SERVO_RIPPLE_REFERENCE_VVP := $(SERVO_BUILD)/agamo_servo_cosim_ripple_reference.vvp
SERVO_SOURCES := servo/agamo_servo_cosim.sv servo/servo.sv rtl/agamo_encoder_cosim.sv $(ENCODER_BUILD)/agamo_encoder_gates.v

.PHONY: servo-cosim-ripple servo-cosim-agree servo-levels

# ripple searches hold the input low for 4 periods, not 8, because the first code is valid after 2
# one integrator for each of the four ripple phases, started at the level found without ripple
# with a quarter-LSB step, so five updates move it last by 0.032 LSB (0.24 mV) and reach 0.58 LSB
# (4.3 mV), beyond the 0.5 LSB limit of the ripple row; the five leads are five searches of one run
$(SERVO_RIPPLE_VVP): $(SERVO_SOURCES)
	mkdir -p $(SERVO_BUILD)
	iverilog -g2012 $(ENCODER_GATE_FLAGS) -Pagamo_servo_cosim.PHASES=4 -Pagamo_servo_cosim.UPDATES=5 \
	  -Pagamo_servo_cosim.HOLD=4 '-Pagamo_servo_cosim.START="servo_start.txt"' \
	  -s agamo_servo_cosim -o $@ $^ $(ENCODER_CELL_MODELS)

$(SERVO_RIPPLE_REFERENCE_VVP): $(SERVO_SOURCES)
	mkdir -p $(SERVO_BUILD)
	iverilog -g2012 $(ENCODER_GATE_FLAGS) -Pagamo_servo_cosim.HOLD=4 -s agamo_servo_cosim -o $@ $^ $(ENCODER_CELL_MODELS)

servo-cosim-ripple: $(SERVO_RIPPLE_VVP) $(SERVO_RIPPLE_REFERENCE_VVP)

# the agreement bench locates its eight levels with 8 updates each (to 0.028 LSB), on the model and the
# transistors
SERVO_AGREE_VVP := $(SERVO_BUILD)/agamo_servo_cosim_agree.vvp

$(SERVO_AGREE_VVP): $(SERVO_SOURCES)
	mkdir -p $(SERVO_BUILD)
	iverilog -g2012 $(ENCODER_GATE_FLAGS) -Pagamo_servo_cosim.UPDATES=8 -s agamo_servo_cosim -o $@ $^ $(ENCODER_CELL_MODELS)

servo-cosim-agree: $(SERVO_AGREE_VVP)

# eight levels on the transistors at tt, recorded in build/servo/levels_tt.txt by the post script
servo-levels: all $(SERVO_BUILD)/agamo_servo_cosim.vvp
	rm -f $(SERVO_BUILD)/levels_tt.txt
	signoff sim signoff/agamo.toml servo_levels --corner tt
	test -s $(SERVO_BUILD)/levels_tt.txt
	cat $(SERVO_BUILD)/levels_tt.txt

# ramp codes and servo levels with the benches' maximum step against 250 ps, at STEP_CORNER
STEP_CORNER ?= tt
.PHONY: step-check
step-check: all $(SERVO_BUILD)/agamo_servo_cosim.vvp
	$(PYTHON) scripts/step_check.py --corner $(STEP_CORNER)

# the model's sine against the transistor sine benches, code by code at three corners, outside CI
# (about 35 CPU minutes); writes doc/model_compare.rst
.PHONY: model-compare
model-compare: all
	signoff sim signoff/agamo.toml sine --corner tt,ss_cold,ff_hot
	signoff sim signoff/agamo.toml sine_3mhz --corner tt,ss_cold,ff_hot
	signoff sim signoff/agamo.toml model --corner tt,ss_cold,ff_hot --samples 0
	$(PYTHON) scripts/model_compare.py

# plots of doc/datasheet.rst from the last signoff run and make model-compare (matplotlib, outside CI)
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py
