# LIBERTY MOVES SCRIPT
# after.lib moves cell_rise of A by +1%, rise_transition of A by -2% and one waveform entry by
# +0.5% against before.lib, gives cell_fall of B a third slew and pin A a new table
set(LIBERTY_MOVES ${CMAKE_SOURCE_DIR}/scripts/liberty_moves.py)
set(LIBERTY_MOVES_CASES ${CMAKE_SOURCE_DIR}/tests/cases/liberty_moves)
add_test(NAME LibertyMoves.Report
         COMMAND sh -c "python3 ${LIBERTY_MOVES} before.lib after.lib | diff - expected.txt"
         WORKING_DIRECTORY ${LIBERTY_MOVES_CASES})
add_test(NAME LibertyMoves.ReportReversed
         COMMAND sh -c "python3 ${LIBERTY_MOVES} after.lib before.lib | diff - expected_reversed.txt"
         WORKING_DIRECTORY ${LIBERTY_MOVES_CASES})
add_test(NAME LibertyMoves.WithinBound COMMAND python3 ${LIBERTY_MOVES} before.lib after.lib --bound 2.01
         WORKING_DIRECTORY ${LIBERTY_MOVES_CASES})
add_test(NAME LibertyMoves.PastBound COMMAND python3 ${LIBERTY_MOVES} before.lib after.lib --bound 1.99
         WORKING_DIRECTORY ${LIBERTY_MOVES_CASES})
set_tests_properties(LibertyMoves.PastBound PROPERTIES WILL_FAIL TRUE)
foreach(bad garbled short absent)
  add_test(NAME LibertyMoves.Fails_${bad} COMMAND python3 ${LIBERTY_MOVES} before.lib ${bad}.lib
           WORKING_DIRECTORY ${LIBERTY_MOVES_CASES})
  set_tests_properties(LibertyMoves.Fails_${bad} PROPERTIES WILL_FAIL TRUE)
endforeach()
