MACRO CASE_DH
  CLASS CORE ;
  SIZE 17.280 BY ;
  SITE DoubleHeightSite ;
END CASE_DH
