VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO odds_delay_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END odds_delay_1

MACRO odds_endtap
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END odds_endtap

END LIBRARY
