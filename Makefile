# dubxcan: the main job and the tests. Both need ngspice, the IHP SG13G2 kit under
# $PDK_ROOT and the sign-off tool `signoff` on PATH.
PYTHON ?= python3
CONFIG  = signoff/dubxcan.toml

.PHONY: all setup lane test unit signoff pending plots clean

all: lane

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# The main job: the transistor lane at tt on the long channel, codes from the search.
lane: setup
	signoff sim $(CONFIG) lane --corner tt

# The tests, as CI runs them: the benches' own unit tests, then the whole sign-off. Fails on
# SIGNOFF FAIL or SIGNOFF ERROR; SIGNOFF OPEN passes, and the open list is printed.
test: setup unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log; \
	verdict=$$(tail -n 1 build/signoff.log); \
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "verdict: $$verdict"; exit 1 ;; esac

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# doc/channel.png from the channel fit; doc/eye_tt.png from the last `make lane` run
plots:
	$(PYTHON) channel/fit.py --plot
	$(PYTHON) benches/plot_eye.py build/signoff/dubxcan.sim.lane/spec/lane/tt/eye.npz doc/eye_tt.png

clean:
	rm -rf build
