# LIBRARY REPORT SCRIPT
set(LIBRARY_REPORT ${CMAKE_SOURCE_DIR}/scripts/library_report.py)
set(LIBRARY_CASES ${CMAKE_SOURCE_DIR}/tests/cases/library_report)

# The reversed case holds the good rows in the opposite order within every file. In the
# chain_signs case every chain error of one library is negative and those of the other straddle
# zero. Each least_* pair places the least margin in the first and in the last row of its file,
# with the next one 0.001 or a few tenths of a point above it. The slew cases sit on the 2 ps
# floor, except least_slew_percent at a 48 ps slew. In the tie case a chain edge and a later pin
# delay both hold 0.39 points, the pin delay being lower in the last bit of the float. In
# left_out_miss, buf_8 at tt_1p20V_25C is left out with a rising pin slew 12.17% fast, which would
# otherwise be nearest the bound and set the least margin, and buf_8 stands in the other library.
# left_out_library leaves out every pin edge of ff_1p32V_125C, among them the worst miss of good.
# Every chain row of the other cases has fanout dummies; inverter_worst adds to good one row with
# inverter dummies at -9.50%, the worst chain error of tt_1p20V_25C, which also enters its mean and range.
foreach(case good reversed chain_signs least_delay_first least_delay_last least_slew_first least_slew_last
             least_slew_percent least_chain_first least_chain_last tie margin_inside margin_outside
             left_out_miss left_out_library inverter_worst)
  add_test(NAME LibraryReport.Report_${case}
           COMMAND sh -c "python3 ${LIBRARY_REPORT} ${case} study.toml | diff - report_${case}.md"
           WORKING_DIRECTORY ${LIBRARY_CASES})
endforeach()

# stale_listing leaves out a buf_8 whose pin edges both pass, and no_left_out is the pin file
# as written before the left_out column. garbled_dummy_load holds a chain row with dummy_load
# 'fanouts', and no_dummy_load is the chain file as written before the dummy_load column.
foreach(bad missing_file garbled_number other_library bad_pass bad_slew_pass inconsistent_pass garbled_slew
            other_slew_bound old_pin_columns missing_bound garbled_bound garbled_edge stale_listing garbled_left_out
            no_left_out garbled_dummy_load no_dummy_load)
  add_test(NAME LibraryReport.Fails_${bad}
           COMMAND python3 ${LIBRARY_REPORT} ${bad} study.toml
           WORKING_DIRECTORY ${LIBRARY_CASES})
  set_tests_properties(LibraryReport.Fails_${bad} PROPERTIES WILL_FAIL TRUE)
  add_test(NAME LibraryReport.Message_${bad}
           COMMAND sh -c "python3 ${LIBRARY_REPORT} ${bad} study.toml 2>&1 >/dev/null | diff - ${bad}/stderr.txt"
           WORKING_DIRECTORY ${LIBRARY_CASES})
endforeach()

add_test(NAME LibraryReport.Fails_usage COMMAND python3 ${LIBRARY_REPORT} good WORKING_DIRECTORY ${LIBRARY_CASES})
set_tests_properties(LibraryReport.Fails_usage PROPERTIES WILL_FAIL TRUE)
add_test(NAME LibraryReport.Fails_bound COMMAND python3 ${LIBRARY_REPORT} good zero_bound.toml WORKING_DIRECTORY ${LIBRARY_CASES})
set_tests_properties(LibraryReport.Fails_bound PROPERTIES WILL_FAIL TRUE)
