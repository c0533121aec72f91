VERSION 5.7 ;
MACRO TEMPLATE_DH
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.760 BY 7.560 ;
  SITE DoubleHeightSite ;
END TEMPLATE_DH
END LIBRARY
