# SELDRO ring clock tools
