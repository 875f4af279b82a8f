* The cells of a bench
* olibuf_outstage, extracted by the project
* olibuf_pass, extracted by the project
* olibuf_r2rdet, extracted by the project
* olibuf_ota
