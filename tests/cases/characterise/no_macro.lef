VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO odds_delay_10
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SITE CoreSite ;
END odds_delay_10

END LIBRARY
