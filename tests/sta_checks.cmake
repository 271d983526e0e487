# ============================================================
# sta_checks.cmake  OpenSTA and Yosys checks on written Liberty
# ============================================================

# The glob runs at test time inside sh, so a missing library reaches the
# wrapper as an unmatched pattern and the test fails instead of skipping.
add_test(NAME sta_reads_liberty
         COMMAND sh -c "bash sta/run_sta.sh build/lib/tt/*.lib"
         WORKING_DIRECTORY ${CMAKE_CURRENT_SOURCE_DIR})
add_test(NAME yosys_maps_design
         COMMAND sh -c "bash sta/run_yosys.sh build/lib/tt/*.lib"
         WORKING_DIRECTORY ${CMAKE_CURRENT_SOURCE_DIR})

# The trial library also holds the arcs left out, with their when and
# sdf_cond, so both readers see every attribute the flow can write.
add_test(NAME sta_reads_trial_liberty
         COMMAND sh -c "CUPRING_STA_DIR=$PWD/build/sta/trial bash sta/run_sta.sh build/trial/lib/tt/*.lib"
         WORKING_DIRECTORY ${CMAKE_CURRENT_SOURCE_DIR})
add_test(NAME yosys_maps_trial_design
         COMMAND sh -c "CUPRING_STA_DIR=$PWD/build/sta/trial bash sta/run_yosys.sh build/trial/lib/tt/*.lib"
         WORKING_DIRECTORY ${CMAKE_CURRENT_SOURCE_DIR})

