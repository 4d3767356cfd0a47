# Antenna report cases

# The routed controller has no antenna violation under the kit's rules, so this script lowers the
# cumulative area ratio of some routing layers and lets check_antennas write its report with
# violations. drt_antennas_3.log came from LINQUAD_LAYERS "Metal2 Metal3 Metal4" and LINQUAD_CAR 30,
# drt_antennas_9.log from "Metal3" and 12, both on 5_2_route.odb of `make flow`:
#   openroad -no_init -no_splash -exit -threads 1 tests/cases/flow/antenna_cases.tcl

# read the routed block
read_db $::env(LINQUAD_ODB)

# lower the ratio
set tech [ord::get_db_tech]
foreach name $::env(LINQUAD_LAYERS) {
    [[$tech findLayer $name] getDefaultAntennaRule] setCAR $::env(LINQUAD_CAR)
}

# write the report
check_antennas -report_file $::env(LINQUAD_REPORT)
