VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO odds_sample_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 14.4 BY 3.78 ;
  SITE CoreSite ;
END odds_sample_1
END LIBRARY
