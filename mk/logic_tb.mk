# Calibration logic testbenches

PYTHON ?= python3
LOGIC_BENCH_DIR := build/logic

.PHONY: logic-bench

# Run the calibration and reset testbenches in Icarus
logic-bench:
	$(PYTHON) benches/logic.py $(LOGIC_BENCH_DIR)
