# skacq: make alone lists the targets.
PY ?= python3
CORNER ?= tt
export MPLBACKEND := Agg

.PHONY: help setup lane test unit signoff pending results plots channel-plots eye-plot ring
help:  ## list the targets
	@grep -E '^[a-z0-9_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 16

setup:  ## install the Python package and its test and plot dependencies
	$(PY) -m pip install --no-cache-dir --quiet -e '.[test,plot]'

lane: setup  ## the whole transistor lane at CORNER (tt): prints its figures, writes doc/plots/eye_$(CORNER).png
	SIGNOFF_CORNER=$(CORNER) $(PY) -m skacq.lane --plot doc/plots/eye_$(CORNER).png

unit: setup  ## the unit tests of the measurements, channel, transmitter, ring search, lane arithmetic and results table
	$(PY) -m pytest -q

signoff:  ## signoff run, whole, on every configuration in signoff/ (minutes: run it in the background)
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c; done

pending:  ## print the open items
	@cat signoff/pending

results:  ## the results table of README.md and doc/datasheet.md from the last signoff run (build/signoff/skacq)
	$(PY) -m skacq.results

test: unit  ## the unit tests, then signoff run whole, then the open items (printed whatever the verdict)
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

plots: channel-plots eye-plot  ## every plot of doc/plots

channel-plots: setup  ## doc/plots/channel_loss.png and channel_pulse.png from the channel model and its SPICE ladder
	$(PY) -m skacq.plot_channel doc/plots

eye-plot:  ## doc/plots/eye_tt.png from the lane at tt of the last signoff run (make lane makes its own)
	cp build/signoff/skacq/spec/lane/tt/eye.png doc/plots/eye_tt.png

ring: setup  ## the ring bench at CORNER: both bands' lowest and highest frequency and their overlap
	SIGNOFF_CORNER=$(CORNER) $(PY) -m skacq.ring
