# WRITTEN CELLS SCRIPT
# study.toml leaves nand2 out at one corner point, inv at every one and only a pin of nand3 at
# one; buf_8 is not characterised. Each other case breaks one rule and must fail.
set(WRITTEN_CELLS ${CMAKE_SOURCE_DIR}/scripts/written_cells.py)
set(WRITTEN_CASES ${CMAKE_SOURCE_DIR}/tests/cases/written_cells)
add_test(NAME WrittenCells.Table
         COMMAND sh -c "python3 ${WRITTEN_CELLS} study.toml | diff - expected.md"
         WORKING_DIRECTORY ${WRITTEN_CASES})
foreach(bad unknown_cell unknown_corner twice garbled buffer_left_out missing)
  add_test(NAME WrittenCells.Fails_${bad} COMMAND python3 ${WRITTEN_CELLS} ${bad}.toml WORKING_DIRECTORY ${WRITTEN_CASES})
  set_tests_properties(WrittenCells.Fails_${bad} PROPERTIES WILL_FAIL TRUE)
endforeach()
add_test(NAME WrittenCells.Fails_usage COMMAND python3 ${WRITTEN_CELLS} WORKING_DIRECTORY ${WRITTEN_CASES})
set_tests_properties(WrittenCells.Fails_usage PROPERTIES WILL_FAIL TRUE)
