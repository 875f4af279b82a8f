* olibuf_outstage, extracted by the project
* olibuf_pass
* olibuf_r2rdet
