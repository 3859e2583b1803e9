# PROFILING SCRIPTS
# good.txt holds two arc decks, an arc in place, a chain deck, one of a signoff fault copy, one of
# signoff's own folder and one outside any build folder; garbled.txt lacks its time fields
set(PROFILE_CASES ${CMAKE_SOURCE_DIR}/tests/cases/profile)
set(DECK_KINDS ${CMAKE_SOURCE_DIR}/scripts/profile/deck_kinds.py)
add_test(NAME DeckKinds.Report COMMAND sh -c "python3 ${DECK_KINDS} good.txt | diff - expected.md"
         WORKING_DIRECTORY ${PROFILE_CASES})
foreach(bad garbled empty absent)
  add_test(NAME DeckKinds.Fails_${bad} COMMAND python3 ${DECK_KINDS} ${bad}.txt WORKING_DIRECTORY ${PROFILE_CASES})
  set_tests_properties(DeckKinds.Fails_${bad} PROPERTIES WILL_FAIL TRUE)
endforeach()

# The stand-in passes the real ngspice's exit status on and logs one line with the deck's title;
# with no other ngspice on PATH it exits 127
add_test(NAME ProfileNgspice.LogsAndPassesTheStatus
         COMMAND sh -c "work=$(mktemp -d) && printf '* probe deck\\n.end\\n' > $work/deck.sp && cd $work && PATH=${CMAKE_SOURCE_DIR}/scripts/profile:${PROFILE_CASES}/fake:$PATH ROVIT_PROFILE_LOG=$work/log ngspice -b deck.sp; status=$?; [ $status -eq 3 ] && [ $(wc -l < $work/log) -eq 1 ] && grep -q '|[*] probe deck$' $work/log")
add_test(NAME ProfileNgspice.NoRealNgspiceFails
         COMMAND sh -c "work=$(mktemp -d) && printf '* probe deck\\n.end\\n' > $work/deck.sp && cd $work && PATH=${CMAKE_SOURCE_DIR}/scripts/profile:/usr/bin:/bin ROVIT_PROFILE_LOG=$work/log ngspice -b deck.sp; [ $? -eq 127 ]")

# START BENCH
add_test(NAME StartBench.FailsWithoutTheKit COMMAND env PDK_ROOT=/nonexistent python3 ${CMAKE_SOURCE_DIR}/scripts/start_bench.py 1)
set_tests_properties(StartBench.FailsWithoutTheKit PROPERTIES WILL_FAIL TRUE)
