# hasp_ctrl antenna check

read_db $::env(HASP_ODB)
check_antennas
