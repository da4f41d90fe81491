#!/usr/bin/env bash
# Compiler launcher: ccache with its cache in the project's build folder
root="$(cd "$(dirname "$0")/.." && pwd)"

# Paths under the project are hashed relative to it, and the working folder
# is left out, so that a copy of the project in another place hits the cache
export CCACHE_DIR="$root/build/ccache"
export CCACHE_BASEDIR="$root"
export CCACHE_NOHASHDIR=1
export CCACHE_MAXSIZE=2G
exec ccache "$@"
