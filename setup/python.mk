# Python packages of .venv, installed with their dependencies
VENV_PACKAGES := 'gdsfactory~=9.51.0' 'gplugins[sax]~=2.1.0' pdk-schema scikit-rf scipy numpy pytest pytest-xdist
# installed after them without their own dependencies
VENV_PACKAGES_NO_DEPS := ihp-gdsfactory==2.0.1
