# Gamma channel design tools
