VERSION 5.7 ;
MACRO absent
  CLASS BLOCK ;
  SIZE 0.005 BY 0.005 ;
END absent
END LIBRARY
