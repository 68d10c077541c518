* Receiver on its bench board
.include board.spice

xdut pda outp outn iref rst_n agc_en trim0 trim1 trim2 trim3 trim4 trim5 half cclk_logic comp rate_reg vdd 0 hubward_rx
