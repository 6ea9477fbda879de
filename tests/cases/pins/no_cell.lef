# test case: a LEF file with no macro
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
END LIBRARY
