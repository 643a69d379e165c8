# ------------------------------------------------------------------------------
# outline_macros.lef LEF macros for the outline width tests
# ------------------------------------------------------------------------------

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eg_case_good
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SITE unithd ;
END eg_case_good

MACRO eg_case_good_longer
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
END eg_case_good_longer

MACRO eg_case_no_size
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END eg_case_no_size

MACRO eg_case_garbled_size
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 2.720 ;
  SITE unithd ;
END eg_case_garbled_size

MACRO eg_case_off_site
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.225 BY 2.720 ;
  SITE unithd ;
END eg_case_off_site

MACRO eg_case_tall
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.725 ;
  SITE unithd ;
END eg_case_tall

MACRO eg_case_off_grid
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.222 BY 2.720 ;
  SITE unithd ;
END eg_case_off_grid

MACRO eg_case_moved_origin
  CLASS CORE ;
  ORIGIN 0.005 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SITE unithd ;
END eg_case_moved_origin

MACRO eg_case_two_sizes
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
END eg_case_two_sizes

END LIBRARY
