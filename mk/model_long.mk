# Long model runs and the input sweep

PYTHON ?= python3

.PHONY: prbs-long sweep

# Run PRBS7 and PRBS15 for 10,000 bits at 20 and 300 uA
prbs-long:
	$(PYTHON) tools/model_long.py --out build/model_long --doc doc/prbs_long.md

# Sweep the input from 4 to 300 uA on the sign-off timeline
sweep:
	$(PYTHON) tools/model_sweep.py --out build/model_sweep --doc doc/sweep.md --plot doc/sweep.png
