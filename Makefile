PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
CORNER ?= tt
MODEL_CORNERS := tt ss_hot ss_cold ff_cold
CROSSINGS := ss_cold,ff_hot_1v62,ss_low_rc_cold,ss_low_rc_hot,ff_high_rc_cold,ff_high_rc_hot,ff_high_rc_cold_1v62,ff_high_rc_hot_1v62

PATTERNS := benches/patterns/prbs7_1g25_50u.spice \
            benches/patterns/prbs7_622m_2m.spice \
            benches/patterns/prbs7_link_50u.spice

.PHONY: all patterns tables gds model layout-plot pytest signoff test eye-plot zt-plot transfer-plot noise-plot eye-plot-worst \
        overload-plot datasheet sim crossings eyes-model sensitivity acquisition clean

all: patterns

# photocurrent patterns, committed with their generator
benches/patterns/prbs7_1g25_50u.spice:
	$(PYTHON) -m clevo.prbs --order 7 --rate 1.25e9 --low 0 --high 50e-6 --periods 1 --lead-in 24 --name prbs7_1g25_50u --out $@

benches/patterns/prbs7_622m_2m.spice:
	$(PYTHON) -m clevo.prbs --order 7 --rate 622.08e6 --low 0 --high 2e-3 --periods 2 --name prbs7_622m_2m --out $@

benches/patterns/prbs7_link_50u.spice:
	$(PYTHON) -m clevo.prbs --order 7 --rate 622.08e6 1.25e9 --periods 1 2 --lead-in 24 --low 0 --high 50e-6 --name prbs7_link_50u --out $@

patterns:
	rm -f $(PATTERNS)
	$(MAKE) $(PATTERNS)

# gm/id, gm/cgg and delay tables, committed with their generator
tables:
	$(PYTHON) -m clevo.gmid --out clevo/tables

# drawn front end and its plot
gds:
	mkdir -p build/gds
	$(PYTHON) layout/clevo_front.py build/gds/clevo_front.gds

# behavioural model
# signoff/clevo.toml loads it and the drawn front end for every bench, so every target that simulates builds both
model:
	mkdir -p build/model
	openvaf model/clevo.va -o build/model/clevo.osdi

layout-plot: gds
	$(PYTHON) layout/plot.py build/gds/clevo_front.gds --out doc/clevo_front.png

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole
signoff: gds model
	@set -e; for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

test: pytest signoff

# the main job: the channel at typical and its eye plot
eye-plot: gds model
	$(SIGNOFF) sim signoff/clevo.toml eye --corner $(CORNER) --samples 0 --out build/eye-plot
	$(PYTHON) -m clevo.eyeplot build/eye-plot/spec/eye/$(CORNER)/eye.txt --vector 'v(outp)' --minus 'v(outn)' \
	  --ui-ps 800 --start-ns 19.2 --uis 127 --out doc/eye_low_$(CORNER).png \
	  --title "low range, 1.25 Gb/s PRBS7, 50 uApp, $(CORNER), extracted front end"

# transimpedance of both ranges at one corner
zt-plot: gds model
	$(SIGNOFF) sim signoff/clevo.toml ac --corner $(CORNER) --out build/zt-plot
	$(PYTHON) -m clevo.ztplot build/zt-plot/spec/ac/$(CORNER)/zt_high.txt build/zt-plot/spec/ac/$(CORNER)/zt_low.txt \
	  --out doc/zt_$(CORNER).png --title "transimpedance, $(CORNER), extracted front end"

# signal tia's dc transfer with the gain control frozen at each mean, both ranges, at one corner
transfer-plot: gds model
	$(SIGNOFF) sim signoff/clevo.toml transfer --corner $(CORNER) --out build/transfer-plot
	$(PYTHON) -m clevo.transferplot build/transfer-plot/spec/transfer/$(CORNER) \
	  --out doc/transfer_$(CORNER).png --title "dc transfer, gain control frozen, $(CORNER), extracted front end"

# input-referred noise density of the high range at 85 c, typical and the noise row's worst corner
noise-plot: gds model
	$(SIGNOFF) sim signoff/clevo.toml noise --corner tt,ff_cold -j 2 --out build/noise-plot
	$(PYTHON) -m clevo.noiseplot build/noise-plot/spec/noise/tt_temp_85/noise_in.txt build/noise-plot/spec/noise/ff_cold_temp_85/noise_in.txt \
	  --label "tt, 85 C" --label "ff_cold, 85 C" --out doc/noise_in.png \
	  --title "input-referred noise density, high range, 85 C, extracted front end"

# low-range eye at ss_hot over the mismatch samples of eye_low, drawn for the sample with the least eye
eye-plot-worst: gds model
	$(SIGNOFF) sim signoff/clevo.toml eye --corner ss_hot -j 2 --out build/eye-plot-worst
	@set -e; run=$$($(PYTHON) -m clevo.worst build/eye-plot-worst eye_low --bench eye); \
	  echo "$(PYTHON) -m clevo.eyeplot $$run/eye.txt"; \
	  $(PYTHON) -m clevo.eyeplot $$run/eye.txt --vector 'v(outp)' --minus 'v(outn)' \
	    --ui-ps 800 --start-ns 19.2 --uis 127 --out doc/eye_low_ss_hot_worst.png \
	    --title "low range, 1.25 Gb/s PRBS7, 50 uApp, ss_hot, mismatch sample $${run##*_}, extracted front end"

# overload eye at ss_hot, loop on, high range, ideal extinction, from the state that the overload bench decides from
# the window is the bench's decided period, 3 ns at the mean and 24 lead-in bits after the start
# a searched case is decided from its settled run, whose waveform then takes the plot
overload-plot: gds model
	-$(SIGNOFF) sim signoff/clevo.toml overload --corner ss_hot --out build/overload-plot
	@set -e; run=build/overload-plot/spec/overload/ss_hot; wave=$$run/high_2m.txt; \
	  if [ -f $$run/high_2m_settled.txt ]; then wave=$$run/high_2m_settled.txt; fi; \
	  $(PYTHON) -m clevo.eyeplot $$wave --vector 'v(outp)' --minus 'v(outn)' \
	  --ui-ps 1607.51 --start-ns 41.580 --uis 127 --out doc/eye_overload_ss_hot.png \
	  --title "high range, 622 Mb/s PRBS7, 2 mApp overload, loop on, ss_hot, extracted front end"

# tables of doc/datasheet.md from the output folders of a sign-off run of both configurations
# RUN and FRONT_RUN name the runs in the datasheet; by default both runs are taken to be of the checked-out commit
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)
ifneq ($(COMMIT),)
RUN ?= signoff run signoff/clevo.toml, commit $(COMMIT)
FRONT_RUN ?= signoff run signoff/clevo_front.toml, commit $(COMMIT)
endif
CHANNEL_DIR ?= build/signoff/clevo
FRONT_DIR ?= build/signoff/clevo_front
datasheet:
	@test -n "$(RUN)" -a -n "$(FRONT_RUN)" || { echo 'datasheet: no git commit to name the runs by; set RUN and FRONT_RUN, e.g. RUN="signoff run signoff/clevo.toml, commit 0d6d941"' >&2; exit 1; }
	$(PYTHON) -m clevo.datasheet doc/datasheet.md --channel $(CHANNEL_DIR) --channel-config signoff/clevo.toml --run "$(RUN)" \
	  --front $(FRONT_DIR) --front-config signoff/clevo_front.toml --front-run "$(FRONT_RUN)"

sim: gds model
	$(SIGNOFF) sim signoff/clevo.toml $(BENCH) --corner $(CORNER)

# each block's bench at the crossings of process, supply, temperature and passives, outside make test
# a missed row does not stop the sweep, because the misses are what it records
crossings: gds model
	mkdir -p build/crossings
	cp benches/crossings.toml build/crossings/crossings.toml
	$(SIGNOFF) validate build/crossings/crossings.toml
	-$(SIGNOFF) sim build/crossings/crossings.toml ac loop noise dcop supply postamp limamp buffer powerup psrr dcoc_loop dcoc_ac dcoc_start --corner $(CROSSINGS) \
	  --samples 0 -j 2 --out build/crossings/blocks > build/crossings/blocks.log 2>&1
	-$(SIGNOFF) sim build/crossings/crossings.toml dcop --corner $(CROSSINGS) -j 2 --out build/crossings/offset > build/crossings/offset.log 2>&1
	-$(SIGNOFF) sim build/crossings/crossings.toml link --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/link > build/crossings/link.log 2>&1
	-$(SIGNOFF) sim build/crossings/crossings.toml eye --corner $(CROSSINGS) -j 2 --out build/crossings/eye > build/crossings/eye.log 2>&1
	-$(SIGNOFF) sim build/crossings/crossings.toml overload --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/overload > build/crossings/overload.log 2>&1
	-$(SIGNOFF) sim build/crossings/crossings.toml range --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings/range > build/crossings/range.log 2>&1
	@for log in blocks offset link eye overload range; do \
	  grep -q '^row' build/crossings/$$log.log || { echo "crossings: no row in build/crossings/$$log.log" >&2; exit 1; }; \
	done
	grep -h '^row' build/crossings/blocks.log build/crossings/offset.log build/crossings/link.log build/crossings/eye.log build/crossings/overload.log \
	  build/crossings/range.log

# prbs15 eyes of the behavioural model at the tt fit, loop on, outside make test
eyes-model: gds model
	$(SIGNOFF) sim signoff/clevo.toml model --corner tt --out build/records/eyes/model
	$(PYTHON) -m clevo.modeleye eyes --loop --fit tt=build/records/eyes/model/spec/model/tt --out build/records/eyes --plots doc

# sensitivity estimate of each range at the sign-off corners, outside make test
sensitivity: gds model
	@set -e; for corner in $(MODEL_CORNERS); do \
	  echo "== $(SIGNOFF) sim signoff/clevo.toml model --corner $$corner"; \
	  $(SIGNOFF) sim signoff/clevo.toml model --corner $$corner --out build/records/sensitivity/model_$$corner; \
	done
	$(PYTHON) -m clevo.modeleye sensitivity --loop --out build/records/sensitivity \
	  $(foreach corner,$(MODEL_CORNERS),--fit $(corner)=build/records/sensitivity/model_$(corner)/spec/model/$(corner))

# acquisition of the offset-cancellation loop on the model, at the largest loop gain of the fits (ss_cold, high range)
# and the smallest (ss_hot, low range), outside make test
acquisition: gds model
	@set -e; for corner in ss_cold ss_hot; do \
	  echo "== $(SIGNOFF) sim signoff/clevo.toml model --corner $$corner"; \
	  $(SIGNOFF) sim signoff/clevo.toml model --corner $$corner --out build/records/acquisition/model_$$corner; \
	done
	$(PYTHON) -m clevo.acquisition --offset-mv 11 --out build/records/acquisition \
	  --set largest=ss_cold:high:build/records/acquisition/model_ss_cold/spec/model/ss_cold \
	  --set smallest=ss_hot:low:build/records/acquisition/model_ss_hot/spec/model/ss_hot

clean:
	rm -rf build
