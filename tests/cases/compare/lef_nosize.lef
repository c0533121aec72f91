MACRO CASE_DH
  CLASS CORE ;
  SITE DoubleHeightSite ;
END CASE_DH
