# PLOT SCRIPT
# matplotlib is installed for Debian's own python, not for the python3 on PATH.
set(PLOT_PYTHON /usr/bin/python3 CACHE FILEPATH "Python with matplotlib, for plots/plot_study.py")
set(PLOT_SCRIPT ${CMAKE_SOURCE_DIR}/plots/plot_study.py)
set(PLOT_CASES ${CMAKE_SOURCE_DIR}/tests/cases/plots)

# The script writes into the folder it reads, so every case runs on a copy in the build tree.
file(GLOB_RECURSE PLOT_CASE_FILES CONFIGURE_DEPENDS ${PLOT_CASES}/*)
set_property(DIRECTORY APPEND PROPERTY CMAKE_CONFIGURE_DEPENDS ${PLOT_CASE_FILES})
foreach(case good missing garbled header empty)
  file(REMOVE_RECURSE ${CMAKE_CURRENT_BINARY_DIR}/plots_${case})
  file(COPY ${PLOT_CASES}/${case}/ DESTINATION ${CMAKE_CURRENT_BINARY_DIR}/plots_${case})
endforeach()

set(PLOT_GOOD ${CMAKE_CURRENT_BINARY_DIR}/plots_good)
set(PLOT_FILES u_sg13g2_nand3_1_tt.png u_sg13g2_nand3_1_ss.png g_sg13g2_nand3_1.png error_tt.png error_ss.png)
set(PLOT_CHECKS "")
foreach(png ${PLOT_FILES})
  string(APPEND PLOT_CHECKS " && test -s ${PLOT_GOOD}/plots/${png} && test $(wc -c < ${PLOT_GOOD}/plots/${png}) -lt 100000")
endforeach()
add_test(NAME PlotStudy.Good
         COMMAND sh -c "rm -rf ${PLOT_GOOD}/plots && ${PLOT_PYTHON} ${PLOT_SCRIPT} ${PLOT_GOOD}${PLOT_CHECKS}")

# BAD CASES
# WILL_FAIL alone would also pass on a script that cannot start, so a second test checks
# that the one line on stderr names the broken file and line.
set(PLOT_REASON_missing "curve_error.csv: cannot read")
set(PLOT_REASON_garbled "sweep.csv:5: delay_ps: unreadable number")
set(PLOT_REASON_header "inversion_g.csv:1: header is not")
set(PLOT_REASON_empty "curve_error.csv:1: header without data rows")
foreach(bad missing garbled header empty)
  add_test(NAME PlotStudy.Fails_${bad}
           COMMAND ${PLOT_PYTHON} ${PLOT_SCRIPT} ${CMAKE_CURRENT_BINARY_DIR}/plots_${bad})
  set_tests_properties(PlotStudy.Fails_${bad} PROPERTIES WILL_FAIL TRUE)
  add_test(NAME PlotStudy.Reason_${bad}
           COMMAND sh -c "${PLOT_PYTHON} ${PLOT_SCRIPT} ${CMAKE_CURRENT_BINARY_DIR}/plots_${bad} 2>&1 >/dev/null | grep -F '${PLOT_REASON_${bad}}'")
endforeach()
