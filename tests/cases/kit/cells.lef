VERSION 5.7 ;
# MACRO case_inv_1 in a comment does not count
MACRO case_inv_16
  CLASS CORE ;
  SIZE 7.68 BY 3.78 ;
END case_inv_16

MACRO case_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.2 0.3 0.4 ;
    END
  END A
END case_inv_1

MACRO case_no_size
  CLASS CORE ;
END case_no_size

MACRO case_garbled_size
  SIZE 1.44 BY 3.7x8 ;
END case_garbled_size
END LIBRARY
