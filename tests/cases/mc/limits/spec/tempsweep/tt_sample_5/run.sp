* run at tt
.option seed=5 
.temp 27
