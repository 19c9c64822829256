#!/usr/bin/env bash
# Debian packages the project uses; the EDA tools and signoff come with the machine image
set -euo pipefail
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq make patch rsync git > /dev/null
