* run at ss
.option seed=1 
.temp 27
