# skacq: make alone lists the targets.
PY ?= python3
# the layout plot needs the Python that has the klayout module
PYTHON_EXE ?= python3
CORNER ?= tt
JOBS ?= $(shell nproc)
export MPLBACKEND := Agg

.PHONY: help setup lane lane-rates phase-scan model logic logic-synth logic-lint flow layout-plot test unit signoff pending results plots channel-plots \
	eye-plot model-plots cr-plot ring mismatch corners-cross frontend fd datapath wires2x margins fd-rates fd-seeds iref-ends supply kick current-by-block rate-blocks
help:  ## list the targets
	@grep -E '^[a-z0-9_-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 16

setup:  ## install the Python package and its test dependencies
	$(PY) -m pip install --no-cache-dir --quiet -e '.[test]'

RATE ?=
lane: setup  ## the lane bench at CORNER (tt) and RATE (Gb/s, 4 to 8; 8 unless set): blocks, training on the model, the transistor lane; results and plots in build/lane/CORNER (build/lane4g/CORNER at RATE=4)
	SIGNOFF_CORNER=$(CORNER) $(PY) -m skacq.lane --bench lane $(if $(RATE),--rate $(RATE))

LANE_RATE_POINTS ?= 4:ss 4:ff 6:tt
lane-rates: setup  ## the lane at other rates and corners than CI's (RATE:CORNER in LANE_RATE_POINTS: 4 Gb/s at ss and ff, 6 Gb/s at tt), one after another; recorded, failures too, in build/lane-rates/run.txt (not in CI)
	@mkdir -p build/lane-rates
	@echo "make lane-rates LANE_RATE_POINTS='$(LANE_RATE_POINTS)', started $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- spice skacq signoff Makefile || echo ' with uncommitted changes')" >> build/lane-rates/run.txt
	@worst=0; for point in $(LANE_RATE_POINTS); do rate=$${point%%:*}; corner=$${point##*:}; out=build/lane-rates/$${rate}g_$$corner; \
	  rm -rf $$out; mkdir -p $$out; status=0; \
	  SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$$out $(PY) -m skacq.lane --bench lane --rate $$rate > $$out.log 2> $$out.err || status=$$?; \
	  echo "python3 -m skacq.lane --bench lane --rate $$rate at $$corner: exited $$status at $$(date -u '+%Y-%m-%d %H:%M') UTC ($$out.log, $$out.err)" | tee -a build/lane-rates/run.txt; \
	  grep -E '^(rate_gbps|band|code|bit_errors|bits_compared|eye_height_mv|eye_width_ui|model_eye_height_mv|model_eye_width_ui|eye_height_error_pct|eye_width_error_pct|latency_ui|energy_pj_per_bit|sample_phase_ui|f_ck_ghz|segments|bits_simulated|lane_cpu_s_per_bit|bench_cpu_s) = |^# ' $$out.log | tee -a build/lane-rates/run.txt; \
	  [ $$status -eq 0 ] || worst=$$status; done; exit $$worst

SCAN_RATES ?= 8 4
phase-scan: setup  ## the sampling-phase margin scan on transistors at CORNER (tt) at each rate of SCAN_RATES (8 and 4 Gb/s): each edge of the clean window by bisection to 0.025 UI, one lane segment a point; then doc/plots/bathtub.png beside the model's; recorded, failures too, in build/phase-scan/run.txt (not in CI)
	@mkdir -p build/phase-scan
	@echo "make phase-scan CORNER=$(CORNER) SCAN_RATES='$(SCAN_RATES)', started $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- spice skacq signoff Makefile || echo ' with uncommitted changes')" >> build/phase-scan/run.txt
	@worst=0; for rate in $(SCAN_RATES); do out=build/phase-scan/$${rate}g; status=0; \
	  $(PY) -m skacq.phase_scan --corner $(CORNER) --rate $$rate --folder $$out > $$out.log 2> $$out.err || status=$$?; \
	  echo "python3 -m skacq.phase_scan --corner $(CORNER) --rate $$rate --folder $$out: exited $$status at $$(date -u '+%Y-%m-%d %H:%M') UTC ($$out.log, $$out.err)" | tee -a build/phase-scan/run.txt; \
	  grep -E '^[a-z_0-9]+ = |^# ' $$out.log | tee -a build/phase-scan/run.txt; \
	  [ $$status -eq 0 ] || worst=$$status; done; \
	  [ $$worst -eq 0 ] && $(PY) -m skacq.phase_scan --plot doc/plots/bathtub.png --from $(foreach r,$(SCAN_RATES),build/phase-scan/$(r)g.log); exit $$worst

model: setup  ## the model bench at CORNER: blocks, lock from every start at 8 Gb/s and at every rate of 4 to 8 Gb/s, jitter tolerance at 8 and 4 Gb/s (CR_RATES=4:8:0.5 sets the rates)
	SIGNOFF_CORNER=$(CORNER) $(PY) -m skacq.lane --bench model $(if $(CR_RATES),--cr-rates $(CR_RATES))

FD_RATE ?=
fd-rates: setup  ## the model bench at CORNER with the detector's flag rates on transistors against the model's, with the data at FD_RATE Gb/s (8 unless set; FD_RATE=4: the model at 4 Gb/s beside); fdr_* lines (not in CI)
	SIGNOFF_CORNER=$(CORNER) $(PY) -m skacq.lane --bench model --fd-rates $(if $(FD_RATE),--fd-rate $(FD_RATE))

CR_LOGS ?= $(foreach c,tt ss ff,$(c)=build/signoff/skacq/spec/model/$(c)/command.log)
cr-plot: setup  ## doc/plots/cr_lock.png: the continuous-rate run's worst lock (words, us) against rate at tt, ss, ff from the model bench's printed output (CR_LOGS: CORNER=LOG ..., default the model benches' logs of the last signoff run)
	$(PY) -m skacq.plot_model --cr $(CR_LOGS) --out doc/plots/cr_lock.png

model-plots: setup  ## doc/plots/training.png, jtol.png and fd_rates.png from the model bench at tt
	SIGNOFF_CORNER=tt $(PY) -m skacq.lane --bench model --plots doc/plots

logic: setup  ## the logic's self-checking bench and reset test around the model at tt
	$(PY) -m skacq.logic_bench

logic-synth:  ## synthesis of rtl/ with yosys: fails on a latch or a multiple driver
	yosys -q -s rtl/synth.ys

logic-lint:  ## verilator --lint-only -Wall on rtl/ (cdr_ctrl the top): fails on any warning (make unit runs it too, tests/test_logic_lint.py)
	verilator --lint-only -Wall --top-module cdr_ctrl rtl/cdr_ctrl.sv rtl/band_select.sv rtl/freq_loop.sv rtl/phase_loop.sv rtl/lock_detect.sv

flow: setup  ## cdr_ctrl through the stock OpenROAD flow (asap7) and its timing at slow and fast, in build/flow
	$(PY) -m skacq.flow --cores $(JOBS)

layout-plot:  ## doc/plots/layout.png from the routed cdr_ctrl of the last signoff run (or of make flow)
	$(PYTHON_EXE) flow/plot_layout.py $$(ls -d build/signoff/skacq/spec/flow/tt/work build/flow/work 2>/dev/null | head -1) doc/plots/layout.png

unit: setup  ## the unit tests (the logic's verilator lint among them) of the measurements, model, logic, channel, transmitter, ring search, lane arithmetic and results table
	$(PY) -m pytest -q

signoff:  ## signoff run, whole, on every configuration in signoff/ (minutes: run it in the background)
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c; done

pending:  ## print the open items
	@cat signoff/pending

results:  ## the results table of README.md and doc/datasheet.md from the last signoff run (build/signoff/skacq)
	$(PY) -m skacq.results

test: unit  ## the unit tests, then signoff run whole, then the open items (printed whatever the verdict)
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

plots: channel-plots eye-plot model-plots cr-plot  ## every plot of doc/plots

channel-plots: setup  ## doc/plots/channel_loss.png and channel_pulse.png from the channel model and its SPICE ladder
	$(PY) -m skacq.plot_channel doc/plots

eyes: eye-plot  ## copy the eyes of the last signoff run into doc/plots (the same as eye-plot)

eye-plot:  ## doc/plots/eye_tt.png, eye_ss.png, eye_ff.png and eye_4g_tt.png (transistors, the model beside) copied from the lanes (8 Gb/s) and lane4g (4 Gb/s) of the last signoff run
	for c in tt ss ff; do cp build/signoff/skacq/spec/lane/$$c/eye.png doc/plots/eye_$$c.png || exit 1; done
	cp build/signoff/skacq/spec/lane4g/tt/eye.png doc/plots/eye_4g_tt.png

ring: setup  ## the ring bench at CORNER: the three bands' lowest and highest frequency and the smallest overlap of neighbouring bands
	SIGNOFF_CORNER=$(CORNER) $(PY) -m skacq.ring

mismatch: setup  ## the mismatch bench at CORNER: the DAC's DNL over 50 seeds at every code, and the ring's band ends over 10 seeds where a row names them (ss, ff)
	SIGNOFF_CORNER=$(CORNER) $(PY) -m skacq.mismatch

corners-cross:  ## the ring bench at the pairings that the corners leave out, ss at 100 C and ff at 0 C (not in CI; the datasheet's clock table)
	@mkdir -p build/corners-cross
	@echo "make corners-cross, started $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- spice skacq signoff || echo ' with uncommitted changes')" > build/corners-cross/run.txt
	@worst=0; for point in ss:100 ff:0; do corner=$${point%%:*}; temp=$${point##*:}; out=build/corners-cross/$$corner-$${temp}c; \
	  status=0; signoff sim signoff/skacq.toml ring --corner $$corner --at temp=$$temp --out $$out > $$out.log 2>&1 || status=$$?; \
	  echo $$status > $$out.status; echo "ring at $$corner, $$temp C: signoff sim exited $$status ($$out.log)" | tee -a build/corners-cross/run.txt; \
	  [ $$status -eq 0 ] || worst=$$status; done; exit $$worst

FD_SEEDS_AT ?= $(if $(filter ff,$(CORNER)),temp=0,$(if $(filter ss,$(CORNER)),temp=100,))
FD_SEEDS_RATE ?= 8
fd-seeds: CORNER = ff
fd-seeds:  ## fd_faster and din_buf over 10 seeds of threshold mismatch, paired: seed k's widest window against seed k's narrowest lone bit, at CORNER (ff) and CORNER at FD_SEEDS_AT (ff: temp=0), at FD_SEEDS_RATE Gb/s (8); recorded in build/fd-seeds/run.txt (not in CI)
	@mkdir -p build/fd-seeds
	@echo "make fd-seeds CORNER=$(CORNER) FD_SEEDS_AT='$(FD_SEEDS_AT)' FD_SEEDS_RATE=$(FD_SEEDS_RATE), started $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- spice skacq signoff || echo ' with uncommitted changes')" > build/fd-seeds/run.txt
	@worst=0; rate=$$(awk 'BEGIN { r = $(FD_SEEDS_RATE) + 0; print (r == 8 ? "" : "_" r "g") }'); for at in - $(FD_SEEDS_AT); do \
	  if [ "$$at" = - ]; then args=""; out=build/fd-seeds/$(CORNER)$$rate; else args="--at $$at"; out=build/fd-seeds/$(CORNER)_$$at$$rate; fi; \
	  status=0; $(PY) -m skacq.fdseeds --corner $(CORNER) $$args --rate $(FD_SEEDS_RATE) --folder $$out > $$out.log 2>&1 || status=$$?; \
	  echo "python3 -m skacq.fdseeds --corner $(CORNER)$${args:+ $$args} --rate $(FD_SEEDS_RATE): exited $$status at $$(date -u '+%Y-%m-%d %H:%M') UTC ($$out.log)" | tee -a build/fd-seeds/run.txt; \
	  grep -E '^[a-z_0-9]+ = |^# ' $$out.log | tee -a build/fd-seeds/run.txt; \
	  [ $$status -eq 0 ] || worst=$$status; done; exit $$worst

rate-blocks:  ## the block figures at 4, 6 and 8 Gb/s (cki at 2, 3, 4 GHz) on transistors at CORNER against the model's laws from the 8 Gb/s ones (skacq.rateblocks, about 600 CPU s; SKACQ_SPICE_JOBS, 3 unless set, ngspice at once); lines and run.txt in build/rate-blocks/CORNER (not in CI)
	@out=build/rate-blocks/$(CORNER); rm -rf $$out; mkdir -p $$out; \
	  echo "make rate-blocks CORNER=$(CORNER), started $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- spice skacq signoff Makefile || echo ' with uncommitted changes')" > $$out/run.txt; \
	  status=0; SKACQ_SPICE_JOBS=$${SKACQ_SPICE_JOBS:-3} $(PY) -m skacq.rateblocks --corner $(CORNER) --folder $$out/sim > $$out/lines.txt 2> $$out/stderr.txt || status=$$?; \
	  echo "python3 -m skacq.rateblocks --corner $(CORNER) --folder $$out/sim: exited $$status at $$(date -u '+%Y-%m-%d %H:%M') UTC ($$out/lines.txt, $$out/stderr.txt)" | tee -a $$out/run.txt; \
	  grep -E '^[a-z_0-9]+ = |^# ' $$out/lines.txt | tee -a $$out/run.txt; exit $$status

IREF_TOL_PCT ?= 5
iref-ends:  ## the ring bench (every ring row, at tt ss ff and the rows' own points) with the reference current at both ends of its tolerance, 20 uA -/+ IREF_TOL_PCT % (5), JOBS ngspice at once; recorded in build/iref-ends/run.txt (not in CI)
	@mkdir -p build/iref-ends
	@echo "make iref-ends IREF_TOL_PCT=$(IREF_TOL_PCT) JOBS=$(JOBS), started $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- spice skacq signoff || echo ' with uncommitted changes')" > build/iref-ends/run.txt
	@worst=0; for scale in $$(awk 'BEGIN { printf "%.6g %.6g", 1 - $(IREF_TOL_PCT) / 100, 1 + $(IREF_TOL_PCT) / 100 }'); do \
	  out=build/iref-ends/iref_scale_$$scale; status=0; \
	  SKACQ_SPICE_JOBS=$(JOBS) signoff sim signoff/skacq.toml ring --at iref_scale=$$scale -j $(JOBS) --out $$out > $$out.log 2>&1 || status=$$?; \
	  echo "signoff sim signoff/skacq.toml ring --at iref_scale=$$scale -j $(JOBS): exited $$status at $$(date -u '+%Y-%m-%d %H:%M') UTC ($$out.log)" | tee -a build/iref-ends/run.txt; \
	  grep -E '^(ring |row )' $$out.log | tee -a build/iref-ends/run.txt; \
	  [ $$status -eq 0 ] || worst=$$status; done; exit $$worst

wires2x: setup  ## every transistor bench (lane ring sampler model) at tt ss ff with the wire loads doubled (cwire 0.3 fF), then the datasheet's margins table and plot against the last signoff run (not in CI)
	@rm -rf build/wires2x; mkdir -p build/wires2x
	@echo "\`signoff sim signoff/skacq.toml lane ring sampler model --at cwire=0.3e-15 -j $(JOBS)\` (make wires2x), started $$(date -u '+%Y-%m-%d %H:%M') UTC on commit \`$$(git rev-parse --short=12 HEAD)\`$$(git diff --quiet HEAD -- spice skacq signoff || echo ' with uncommitted changes')" > build/wires2x/run.txt
	@status=0; signoff sim signoff/skacq.toml lane ring sampler model --at cwire=0.3e-15 -j $(JOBS) \
	  --out build/wires2x/sim > build/wires2x/sim.log 2>&1 || status=$$?; echo $$status > build/wires2x/status.txt; \
	  echo "Finished $$(date -u '+%Y-%m-%d %H:%M') UTC; signoff sim exited $$status." >> build/wires2x/run.txt; \
	  echo "signoff sim exited $$status (build/wires2x/sim.log)"
	$(MAKE) --no-print-directory margins

margins: setup  ## the datasheet's wires-doubled table and doc/plots/margins.png from build/wires2x and the last signoff run (build/signoff/skacq)
	$(PY) -m skacq.margins

frontend: setup  ## the front end's and sampler's block measurements at CORNER
	$(PY) -m skacq.frontend --corner $(CORNER)

fd: setup  ## the frequency detector's block measurements at CORNER, with its flag rates
	$(PY) -m skacq.fdmeas --corner $(CORNER) --rates

datapath: setup  ## the bbpd and deser timing bench at CORNER (datapath_prbs)
	$(PY) -m skacq.datapath --corner $(CORNER)

# the record of a run of one module at CORNER (with ARGS, e.g. ARGS="--band 2 --code 110" for current-by-block or
# ARGS="--points 2:128,2:110" for supply): build/NAME/run.txt gets the command, the commit, the exit status and every figure line
ARGS ?=
define record
	@mkdir -p build/$(1)
	@echo "make $(1) CORNER=$(CORNER)$(if $(ARGS), ARGS='$(ARGS)'), started $$(date -u '+%Y-%m-%d %H:%M') UTC on commit $$(git rev-parse --short=12 HEAD)$$(git diff --quiet HEAD -- spice skacq signoff || echo ' with uncommitted changes')" >> build/$(1)/run.txt
	@out=build/$(1)/$(CORNER); status=0; $(PY) -m skacq.$(2) --corner $(CORNER) --folder $$out $(ARGS) > $$out.log 2> $$out.err || status=$$?; \
	  echo "python3 -m skacq.$(2) --corner $(CORNER) --folder $$out$(if $(ARGS), $(ARGS)): exited $$status at $$(date -u '+%Y-%m-%d %H:%M') UTC ($$out.log, $$out.err)" | tee -a build/$(1)/run.txt; \
	  grep -E '^[a-z_0-9]+ = |^# ' $$out.log | tee -a build/$(1)/run.txt; exit $$status
endef

supply:  ## the clock path's supply sensitivity at CORNER: ppm/mV at each band's middle code and band 2 code 104, and the share through the DAC; recorded in build/supply/run.txt (not in CI)
	$(call record,supply,supply)

kick:  ## ib_ctle's and v(iref)'s kick on DAC code steps (0-255, 127-128, both ways) and on a code moving every word, at CORNER; recorded in build/kick/run.txt (not in CI)
	$(call record,kick,kick)

current-by-block:  ## the slice's supply current by block from one run of the lane's deck at CORNER's lane band and code (or ARGS="--band B --code K"), and the energy a bit at 8 and (estimated) 4 Gb/s; recorded in build/current-by-block/run.txt (not in CI)
	$(call record,current-by-block,blockcurrent)
