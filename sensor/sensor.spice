.subckt sensor e1 e2 mass acc xo clamp xset
.model silpend_sensor_model silpend_sensor
nsensor e1 e2 mass acc xo clamp xset silpend_sensor_model
.ends sensor
