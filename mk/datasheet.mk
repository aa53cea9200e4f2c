# ---------------------------------------------------------------------------
# datasheet.mk  curves of the datasheet from runs at typical
# ---------------------------------------------------------------------------

SIM_DIR := $(BUILD)/signoff

.PHONY: datasheet-images

# Each picture is remade from its own run; the runs take about 15 minutes
# in all, most of it the whole-channel read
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
