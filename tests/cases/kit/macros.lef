# Made-up macros for the LEF size tests
VERSION 5.7 ;

MACRO occn_inv_ok
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END occn_inv_ok

MACRO occn_inv_nosize
  CLASS CORE ;
  SITE CoreSite ;
END occn_inv_nosize

END LIBRARY
