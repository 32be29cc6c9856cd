# KRIAS datasheet curves

CURVE_CONFIG := curves/krias_curves.toml
CURVE_RUNS := build/curves
CURVE_JOBS ?= 2
CURVE_LOADS := --at iload=0,0.01

.PHONY: curves

# every curve deck at its corners, then the figures
# A failed run ends signoff sim with status 1, which stops the target here.
curves: netlists layout $(VENV)/bin/pytest
	@start=$$(date +%s); \
	run() { \
		echo "== $$1"; \
		signoff sim $(CURVE_CONFIG) "$$@" -j $(CURVE_JOBS) --out $(CURVE_RUNS)/$$1 || exit 1; \
	}; \
	run loadstep --corner tt; \
	run psrr --corner tt $(CURVE_LOADS); \
	run loop --corner tt $(CURVE_LOADS); \
	run trimsweep --corner tt,ss_cold,ff_hot; \
	run startup --corner tt $(CURVE_LOADS); \
	run noise --corner tt $(CURVE_LOADS); \
	run model --corner tt; \
	echo "== runs took $$(( $$(date +%s) - start )) s"
	$(VENV)/bin/python curves/plot_curves.py $(CURVE_RUNS) doc --revision "$$(git describe --always --dirty)"
