# ---------------------------------------------------------------------------
# datasheet.mk  curves of the datasheet from runs at typical
# ---------------------------------------------------------------------------

SIM_DIR := $(BUILD)/signoff

.PHONY: datasheet-images

# Each picture is remade from its own run; the channel read takes about 19
# minutes of them, the model bench about 10
datasheet-images: doc/channel_read.png doc/loop_bode.png doc/noise_spectrum.png

doc/channel_read.png: netlists rtl layout readout/channel_post.py
	signoff sim signoff/channel.toml channel --corner tt
	python3 -m readout.channel_post --folder $(SIM_DIR)/channel.sim.channel/spec/channel/tt --plot $@

doc/loop_bode.png: netlists layout readout/loop_post.py
	signoff sim signoff/channel.toml loop --corner tt
	python3 -m readout.loop_post --folder $(SIM_DIR)/channel.sim.loop/spec/loop/tt --plot $@ \
	    --title "Differential loop, amplify phase, typical, extracted core"

doc/noise_spectrum.png: netlists layout readout/noise_plot.py
	signoff sim signoff/channel.toml noise --corner tt
	python3 -m readout.noise_plot $(SIM_DIR)/channel.sim.noise/spec/noise/tt_temp_85 $@

# INL of the model at typical, from the model bench (parameters from block
# runs with the extracted core)
datasheet-images: doc/model_inl.png

doc/model_inl.png: netlists rtl layout readout/model_bench.py readout/model_plot.py model/channel_model.sv
	signoff sim signoff/channel.toml model --corner tt
	python3 -m readout.model_plot $(SIM_DIR)/channel.sim.model/spec/model/tt/model_inl.csv $@ \
	    --title "Channel model at typical, INL from the end-point line"
