#!/bin/sh
# As startup_stub_abort.sh, but the aborted transients say so on standard error alone
stub=$(dirname "$(readlink -f "$0")")/startup_stub_abort.sh
case "$(basename "$2")" in
reference*) exec "$stub" "$@" ;;
*) exec "$stub" "$@" >&2 ;;
esac
