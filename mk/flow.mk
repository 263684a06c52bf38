flow_root := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

.PHONY: flow

flow:
	$(flow_root)/flow/flow.sh
