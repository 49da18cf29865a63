* run at ss
.option seed=2 
.temp 27
