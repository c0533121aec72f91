MACRO CASE_DH
  CLASS CORE ;
  SIZE 17.280 BY 7.560 ;
  SITE DoubleHeightSite ;
