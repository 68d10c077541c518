* Fixed logic levels for small-signal runs
* trim at mid-code (32), half step off, comparator clock low, each through 50 ohm, and the register's
* range taken from the RATE pin
vlogic_low logic_low 0 0
vlogic_high logic_high 0 {vdd}
rtrim0 logic_low trim0 50
rtrim1 logic_low trim1 50
rtrim2 logic_low trim2 50
rtrim3 logic_low trim3 50
rtrim4 logic_low trim4 50
rtrim5 logic_high trim5 50
rhalf logic_low half 50
rcclk logic_low cclk_logic 50
rrate_reg rate rate_reg 50
