MACRO feq_held_12
  SIZE 1.38 BY 2.72 ;
END feq_held_12
MACRO feq_held_25
  SIZE 1.38 BY 2.72 ;
END feq_held_25
MACRO feq_held_6
  SIZE 1.38 BY 2.72 ;
END feq_held_6
MACRO feq_held_8
  SIZE 1.38 BY 2.72 ;
END feq_held_8
