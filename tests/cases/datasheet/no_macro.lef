VERSION 5.8 ;
MACRO odds_other_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END odds_other_1
