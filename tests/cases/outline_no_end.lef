# ------------------------------------------------------------------------------
# outline_no_end.lef LEF macro cut before its END line
# ------------------------------------------------------------------------------

VERSION 5.7 ;

MACRO eg_case_no_end
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SITE unithd ;
