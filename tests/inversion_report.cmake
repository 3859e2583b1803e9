# INVERSION REPORT SCRIPT
set(INVERSION_REPORT ${CMAKE_SOURCE_DIR}/scripts/inversion_report.py)
set(INVERSION_CASES ${CMAKE_SOURCE_DIR}/tests/cases/inversion_report)

foreach(case good limit)
  add_test(NAME InversionReport.Report_${case}
           COMMAND sh -c "python3 ${INVERSION_REPORT} ${case} | diff - report_${case}.md"
           WORKING_DIRECTORY ${INVERSION_CASES})
endforeach()

# Each bad case runs twice: once for the exit status, once to compare its one-line message.
# The messages name files relative to the cases folder, so both run from there.
foreach(bad missing_file garbled_number one_edge no_voltage wrong_header field_count unknown_edge no_rows
            none_with_voltage miss_disagrees)
  add_test(NAME InversionReport.Fails_${bad}
           COMMAND python3 ${INVERSION_REPORT} ${bad}
           WORKING_DIRECTORY ${INVERSION_CASES})
  set_tests_properties(InversionReport.Fails_${bad} PROPERTIES WILL_FAIL TRUE)
  add_test(NAME InversionReport.Message_${bad}
           COMMAND sh -c "python3 ${INVERSION_REPORT} ${bad} 2>&1 >/dev/null | diff - ${bad}/stderr.txt"
           WORKING_DIRECTORY ${INVERSION_CASES})
endforeach()
