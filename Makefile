# ============================================================================
# dubxcan -- the main job, the tests, and the longer sweeps
# ============================================================================
# Needs ngspice, Verilator, Icarus, the IHP SG13G2 kit under $PDK_ROOT and the sign-off
# tool `signoff` on PATH.
PYTHON  ?= python3
CONFIG   = signoff/dubxcan.toml
CROSSED  = signoff/crossed.toml
FRONTEND = signoff/frontend.toml
BLOCKS   = txdrv term bias ctle_ac r2_headroom r2_clk summer idac dfe_loop slicer trim duty \
           txmux clkdiv deser dlystep
CROSSED_CORNERS = ss_cold_high,ff_hot_low,ss_fast_rc,ff_slow_rc

.PHONY: all setup gds layout lane model logic flow test unit signoff pending crossed r5 r8 plots clean

all: lane

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ---- the drawn front end: GDS, Magic's extraction, fingers merged (all under build/) ----
gds:
	$(PYTHON) layout/rx_frontend.py

layout: gds
	signoff extract $(FRONTEND) rx_frontend -D own=
	cp build/extracted/rx_frontend.spice build/extracted/rx_frontend_magic.spice
	$(PYTHON) layout/merge_extracted.py build/extracted/rx_frontend_magic.spice \
	  build/extracted/rx_frontend_merged.spice

# ---- the main job: train on the model, then the transistor lane at tt ------------------
lane: setup layout
	signoff sim $(CONFIG) lane --corner tt

model: setup layout
	signoff sim $(CONFIG) model --corner tt

logic: setup
	signoff sim $(CONFIG) logic

# The logic through OpenROAD-flow-scripts: one lane hardened, then the whole with eight.
flow: setup
	signoff sim $(CONFIG) flow

# ---- the tests, as CI runs them ---------------------------------------------------------
# The unit tests, the open list, then the whole sign-off. Fails on SIGNOFF FAIL or
# SIGNOFF ERROR; SIGNOFF OPEN passes, and the open list is printed.
test: setup unit pending layout signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	signoff run $(FRONTEND) | tee build/signoff_frontend.log; \
	verdict=$$(tail -n 1 build/signoff_frontend.log); \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "verdict: $$verdict"; exit 1 ;; esac
	signoff run $(CONFIG) | tee build/signoff.log; \
	verdict=$$(tail -n 1 build/signoff.log); \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "verdict: $$verdict"; exit 1 ;; esac

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# ---- longer sweeps, outside CI: results recorded in doc/ ----------------------------------
# Each block bench once at the crossed corners.
crossed: setup
	signoff sim $(CROSSED) $(BLOCKS) --corner $(CROSSED_CORNERS) -j 2 --out build/crossed \
	  | tee build/crossed.log

# The lane at slow with the TX supply 60 mV below the RX's (design review R5).
r5: setup layout
	signoff sim signoff/sweeps.toml lane_r5 --corner slow --out build/r5 | tee build/r5.log

# The lane 16 delay codes each side of the trained one, model against transistors (R8).
r8: setup layout
	signoff sim signoff/sweeps.toml lane_r8m lane_r8p --corner tt -j 2 --out build/r8 | tee build/r8.log

# ---- plots (doc/), each from a named run's files --------------------------------------------
# RUN: a sign-off run's folder (default: the last `signoff run`); its lane bench at tt holds
# the transistor eye and the model's training of the same corner.
RUN ?= build/signoff/dubxcan
RUN_NAME ?= signoff run, lane bench at tt
plots:
	$(PYTHON) channel/fit.py --plot
	$(PYTHON) layout/plot_layout.py build/layout/rx_frontend.json doc/layout_frontend.png \
	  --report $(RUN)/../frontend/report.json --run "$(RUN_NAME)"
	$(PYTHON) benches/plot_eye.py $(RUN)/spec/lane/tt/eye.npz doc/eye_tt.png
	$(PYTHON) model/budget.py --run "$(RUN_NAME)" --eye $(RUN)/spec/lane/tt/model_long/eye_lane*.txt \
	  --trace $(RUN)/spec/lane/tt/model_long/trace.txt --trace-lane 3 \
	  --bathtub doc/bathtub.png --training doc/training.png

clean:
	rm -rf build
