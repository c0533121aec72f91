VERSION 5.7 ;
MACRO LS_STK_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.100 BY 7.560 ;
  SITE DoubleHeightSite ;
END LS_STK_1
END LIBRARY
