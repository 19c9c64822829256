VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fa_slice
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN fa_slice 0 0 ;
  SIZE 18.72 BY 4.32 ;
END fa_slice

END LIBRARY
