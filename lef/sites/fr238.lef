VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE fr238
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 2.380 ;
END fr238

SITE fr238dbl
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.760 ;
END fr238dbl

END LIBRARY
