# ------------------------------------------------------------------------------
# char_macros.lef   two macros whose names share a prefix
# ------------------------------------------------------------------------------
VERSION 5.7 ;
MACRO nokit_inv_12
  CLASS CORE ;
  SIZE 3.680 BY 2.720 ;
END nokit_inv_12
MACRO nokit_inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
END nokit_inv_1
END LIBRARY
