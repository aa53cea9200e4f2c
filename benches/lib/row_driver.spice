* ---------------------------------------------------------------------------
* row_driver.spice  row select and reset drive for test pixels
* ---------------------------------------------------------------------------
* rst_b idles at vddpix and is pulled down to vdd, never to ground, so the
* gate of the pixel's reset PMOS swings only between vddpix and vdd.

.subckt row_driver sel_in rst_in sel rst_b vdd vddpix vss
xsel sel_in sel sel_b vdd vddpix vss level_shifter
xrst rst_in rst_on rst_off vdd vddpix vss level_shifter

* Reset output stage between vddpix and vdd
xmup rst_b rst_on vddpix vddpix sg13_hv_pmos w=2u l=0.4u ng=1 m=1
xmdn rst_b rst_on vdd    vss    sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* Wire-load estimate of a short row line, which also keeps the gate
* overlap of the output stages from kicking the line past its rails
xwsel sel   vss cparasitic C=200f
xwrst rst_b vss cparasitic C=200f
.ends row_driver
