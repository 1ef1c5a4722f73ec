SERVO_RIPPLE_VVP := $(SERVO_BUILD)/agamo_servo_cosim_ripple.vvp
SERVO_RIPPLE_REFERENCE_VVP := $(SERVO_BUILD)/agamo_servo_cosim_ripple_reference.vvp
SERVO_SOURCES := servo/agamo_servo_cosim.sv servo/servo.sv rtl/agamo_encoder_cosim.sv $(ENCODER_BUILD)/agamo_encoder_gates.v

.PHONY: servo-cosim-ripple servo-levels

# ripple searches hold the input low for 4 periods, not 8, because the first code is valid after 2
# one integrator for each of the four ripple phases, started at the level found without ripple
# with a quarter-LSB step, so six updates locate it to 0.019 LSB and reach 0.6 LSB (4.5 mV)
$(SERVO_RIPPLE_VVP): $(SERVO_SOURCES)
	mkdir -p $(SERVO_BUILD)
	iverilog -g2012 $(ENCODER_GATE_FLAGS) -Pagamo_servo_cosim.PHASES=4 -Pagamo_servo_cosim.UPDATES=6 \
	  -Pagamo_servo_cosim.HOLD=4 '-Pagamo_servo_cosim.START="servo_start.txt"' \
	  -s agamo_servo_cosim -o $@ $^ $(ENCODER_CELL_MODELS)

$(SERVO_RIPPLE_REFERENCE_VVP): $(SERVO_SOURCES)
	mkdir -p $(SERVO_BUILD)
	iverilog -g2012 $(ENCODER_GATE_FLAGS) -Pagamo_servo_cosim.HOLD=4 -s agamo_servo_cosim -o $@ $^ $(ENCODER_CELL_MODELS)

servo-cosim-ripple: $(SERVO_RIPPLE_VVP) $(SERVO_RIPPLE_REFERENCE_VVP)

# eight levels on the transistors at tt, recorded in build/servo/levels_tt.txt by the post script
servo-levels: all $(SERVO_BUILD)/agamo_servo_cosim.vvp
	rm -f $(SERVO_BUILD)/levels_tt.txt
	signoff sim signoff/agamo.toml servo_levels --corner tt
	test -s $(SERVO_BUILD)/levels_tt.txt
	cat $(SERVO_BUILD)/levels_tt.txt

# ramp codes and servo levels at tt with the benches' maximum step against 250 ps
.PHONY: step-check
step-check: all $(SERVO_BUILD)/agamo_servo_cosim.vvp
	$(PYTHON) scripts/step_check.py
