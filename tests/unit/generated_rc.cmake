# =============================================================================
# generated_rc.cmake  Committed RC cases against a fresh generator run
# =============================================================================
if(NOT PYTHON)
  message(FATAL_ERROR "python3 was not found, so the RC cases cannot be checked")
endif()

file(REMOVE_RECURSE ${OUTPUT})
execute_process(COMMAND ${PYTHON} ${CASES}/generate_rc.py ${OUTPUT} RESULT_VARIABLE status)
if(NOT status EQUAL 0)
  message(FATAL_ERROR "generate_rc.py failed: ${status}")
endif()

# Same file names on both sides, then the same bytes
file(GLOB committed RELATIVE ${CASES} ${CASES}/rc_*.sp)
file(GLOB generated RELATIVE ${OUTPUT} ${OUTPUT}/*)
list(SORT committed)
list(SORT generated)
if(NOT committed STREQUAL generated)
  message(FATAL_ERROR "committed cases ${committed}\ndiffer from generated ${generated}")
endif()
foreach(name ${committed})
  execute_process(COMMAND ${CMAKE_COMMAND} -E compare_files ${CASES}/${name} ${OUTPUT}/${name}
    RESULT_VARIABLE status)
  if(NOT status EQUAL 0)
    message(FATAL_ERROR "${name} differs from the output of generate_rc.py")
  endif()
endforeach()
file(REMOVE_RECURSE ${OUTPUT})
