* The cells of a bench
* olibuf_outstage
* olibuf_pass
* olibuf_r2rdet
