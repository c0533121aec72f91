VERSION 5.8 ;

SITE DoubleHeightSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleHeightSite

SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

# a macro whose pin ends before it
MACRO CASE_DH
  CLASS CORE ;
  SIZE 17.280 BY 7.560 ;
  SITE DoubleHeightSite ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.5 1.0 0.7 1.5 ;
    END
  END A
END CASE_DH

MACRO CASE_CORE
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END CASE_CORE

MACRO CASE_OFFGRID
  CLASS CORE ;
  SIZE 17.30 BY 7.56 ;
  SITE DoubleHeightSite ;
END CASE_OFFGRID

MACRO CASE_HALFROW
  CLASS CORE ;
  SIZE 1.92 BY 5.67 ;
  SITE CoreSite ;
END CASE_HALFROW

MACRO CASE_NOSITE
  CLASS BLOCK ;
  SIZE 4.75 BY 20.04 ;
END CASE_NOSITE

MACRO CASE_ELSEWHERE
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE NokitSite ;
END CASE_ELSEWHERE

END LIBRARY
