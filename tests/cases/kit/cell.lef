VERSION 5.7 ;
BUSBITCHARS "[]" ;

MACRO padx_small
  CLASS PAD ;
  ORIGIN 0.000 0.000 ;
  # SIZE 1.000 BY 1.000 ; in a comment does not count
  SIZE 12.500 BY 4.000 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END A
END padx_small

MACRO padx_nosize
  CLASS PAD ;
  ORIGIN 0.000 0.000 ;
END padx_nosize

MACRO padx_garbled
  CLASS PAD ;
  SIZE 12.500 BY ;
  SYMMETRY X Y ;
END padx_garbled

MACRO padx_word
  CLASS PAD ;
  SIZE 12.500 BY four ;
END padx_word

END LIBRARY
