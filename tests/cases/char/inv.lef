VERSION 5.7 ;
MACRO inv
  CLASS CORE ;
  SIZE 1.440 BY 3.780 ;
  SITE CoreSite ;
END inv
END LIBRARY
