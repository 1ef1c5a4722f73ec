PYTHON ?= python3
SERVO_BUILD ?= build/servo

.PHONY: servo-test measure-test servo-cosim

$(SERVO_BUILD)/servo.vvp: servo/servo.sv
	mkdir -p $(SERVO_BUILD)
	iverilog -g2012 -Wall -s servo -o $@ servo/servo.sv

servo-test: $(SERVO_BUILD)/servo.vvp
	SERVO_BUILD=$(abspath $(SERVO_BUILD)) $(PYTHON) -m pytest -q -p no:cacheprovider tests/servo

measure-test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_measure.py tests/test_sndr.py tests/test_spectrum.py tests/test_thresholds.py \
	  tests/test_model.py tests/test_cpu_report.py tests/test_lags.py tests/test_hysteresis.py tests/test_noise.py tests/test_input.py \
	  tests/test_wake.py tests/test_gating.py

# servo and encoder netlist in one vvp for d_cosim
$(SERVO_BUILD)/agamo_servo_cosim.vvp: servo/agamo_servo_cosim.sv servo/servo.sv rtl/agamo_encoder_cosim.sv $(ENCODER_BUILD)/agamo_encoder_gates.v
	mkdir -p $(SERVO_BUILD)
	iverilog -g2012 $(ENCODER_GATE_FLAGS) -s agamo_servo_cosim -o $@ $^ $(ENCODER_CELL_MODELS)

servo-cosim: $(SERVO_BUILD)/agamo_servo_cosim.vvp
