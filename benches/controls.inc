* supply and static controls, code 32
vdd vdd 0 dc {vdd}
ven en_src 0 dc {vdd}
vtrim5 trim5_src 0 dc {vdd}
vtrim4 trim4_src 0 dc 0
vtrim3 trim3_src 0 dc 0
vtrim2 trim2_src 0 dc 0
vtrim1 trim1_src 0 dc 0
vtrim0 trim0_src 0 dc 0
