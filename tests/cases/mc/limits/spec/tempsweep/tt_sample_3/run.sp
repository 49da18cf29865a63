* run at tt
.option seed=3 
.temp 27
