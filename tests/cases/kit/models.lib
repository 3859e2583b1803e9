* Hand-written model library for section and include parsing
* .include commented_out.lib
.include top_level.lib

.LIB case_tt
  .param corner_shift = 0
  .include case_mod.lib
.ENDL case_tt

.lib case_ss $ slow corner
  .INC "case_stat.lib"
  .include case_mod.lib
  .lib 'case_other.lib' case_ff
.endl

.LIB case_unclosed
  .include case_mod.lib
