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

