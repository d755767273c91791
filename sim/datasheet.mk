# caplux datasheet: characterisation runs and figures, outside CI (the Makefile includes this file)

CHARACTERISATION := sim/characterisation.toml
RUNS := build/characterisation
SIGNOFF_SIM := signoff sim $(CHARACTERISATION)

FRAME_RUN := frame --corner tt,ss_cold,ff_hot -j 2
SLOPE_RUN := slope --corner tt --at temp=-40,27,85 -j 2
SETTLE_RUN := settle --corner ss_cold
LOOP_RUN := loop --corner tt
CROSSTALK_RUN := crosstalk_dark crosstalk_bright --corner tt,ss_cold,ff_hot -j 6
DARK_RUN := dark_temperature --corner tt --at temp=-40,0,27,55,85 -j 2
NOISE_RUN := noise --corner tt

.PHONY: datasheet-figures crosstalk dark-temperature noise

# Each run is simulated once into a folder of its own. Its run.txt, written last, names the commit
# and the command, and the targets below only read the logs.
define simulate
	@rm -f $@
	$(SIGNOFF_SIM) $(1) --out $(@D)
	@printf 'commit %s\ncommand %s\n' "$$(git rev-parse --short HEAD)" "$(SIGNOFF_SIM) $(1) --out $(@D)" > $@
endef

$(RUNS)/frame/run.txt: benches/frame.sp | all
	$(call simulate,$(FRAME_RUN))

$(RUNS)/slope/run.txt: benches/slope.sp | all
	$(call simulate,$(SLOPE_RUN))

$(RUNS)/settle/run.txt: benches/settle.sp | all
	$(call simulate,$(SETTLE_RUN))

$(RUNS)/loop/run.txt: benches/loop.sp | all
	$(call simulate,$(LOOP_RUN))

$(RUNS)/crosstalk/run.txt: benches/crosstalk_dark.sp benches/crosstalk_bright.sp | all
	$(call simulate,$(CROSSTALK_RUN))

$(RUNS)/dark_temperature/run.txt: benches/dark_temperature.sp | all
	$(call simulate,$(DARK_RUN))

$(RUNS)/noise/run.txt: benches/noise.sp | all
	$(call simulate,$(NOISE_RUN))

datasheet-figures: $(RUNS)/frame/run.txt $(RUNS)/slope/run.txt $(RUNS)/settle/run.txt $(RUNS)/loop/run.txt $(VENV)/bin/python
	$(VENV)/bin/python scripts/plot_datasheet.py transfer $(RUNS)/frame doc/figures/transfer_corners.png
	$(VENV)/bin/python scripts/plot_datasheet.py slope $(RUNS)/slope doc/figures/log_slope_temperature.png
	$(VENV)/bin/python scripts/plot_datasheet.py settle $(RUNS)/settle doc/figures/settling_ss_cold.png
	$(VENV)/bin/python scripts/plot_datasheet.py loop $(RUNS)/loop doc/figures/loop_gain_tt.png
	$(PYTHON) scripts/characterise.py cpu $(RUNS)/frame $(RUNS)/slope $(RUNS)/settle $(RUNS)/loop

crosstalk: $(RUNS)/crosstalk/run.txt
	$(PYTHON) scripts/characterise.py crosstalk $(RUNS)/crosstalk
	$(PYTHON) scripts/characterise.py cpu $(RUNS)/crosstalk

dark-temperature: $(RUNS)/dark_temperature/run.txt $(VENV)/bin/python
	$(PYTHON) scripts/characterise.py dark $(RUNS)/dark_temperature
	$(VENV)/bin/python scripts/plot_datasheet.py dark $(RUNS)/dark_temperature doc/figures/dark_temperature.png
	$(PYTHON) scripts/characterise.py cpu $(RUNS)/dark_temperature

noise: $(RUNS)/noise/run.txt $(RUNS)/slope/run.txt
	$(PYTHON) scripts/characterise.py noise $(RUNS)/noise $(RUNS)/slope
	$(PYTHON) scripts/characterise.py cpu $(RUNS)/noise
