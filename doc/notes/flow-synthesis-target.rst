Sequencer synthesised for zero delay
====================================

The first run of the sequencer through the flow gave 5,115 um2 of cells, 54% of a 100 um core, and detailed routing took 139 s of a four-minute run.
The platform takes the synthesis delay target from the SDC with a pattern that finds only a variable named clk_period or a numeric -period, and the first SDC named its variable period, so yosys-abc ran with a target of 0 ps and mapped every path for speed.
The SDC now names the variable clk_period, which gives abc a target of 1,000,000 ps, and the flow maps for area with ABC_AREA, since a 1 MHz clock leaves some 800 ns of setup slack.
The cells then came to 4,160 um2, 36% of a 110 um core, and the whole run of flow/run.sh takes under three minutes.
The zero target showed as -D 0 on the abc line of the flow's synthesis log.
