VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rift_cml
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 45.36 ;
END rift_cml

END LIBRARY
